clocked terms of the drawn core, for the filter model
* The capacitor voltage is held by vcap, so that the charge that reaches the capacitor is the
* integral of its current. The phases come in as the generator's do, through 1 kOhm and the IP's
* drivers. One transient from the hold phase (S1 open, S2 closed) steps a probe current into ota
* in each switch state, so that a single operating point serves every figure:
*   0 to 150 us    hold; +1 nA from 40 to 120 us: B2's offset and the impedance through S2
*   150 to 160 us  both open; +0.2 nA from 150.5 to 151.5 us: the capacitance on ota
*   200 to 212 us  one period's edges: S2 opens, S1 closes 50 ns later for 10 us, S2 closes
*                  50 ns after S1 opens
*   230 to 233 us  track; +100 nA from 231 to 232 us: S1's resistance to the capacitor

* supplies
vdd vdd 0 {vdd}

* bias from the reference, each output through a measuring source
xref vdd 0 ibn_gm_ref ibn_out_ref ibn_hold_ref np_iref
vbias_gm ibn_gm_ref ibn_gm 0
vbias_out ibn_out_ref ibn_out 0
vbias_hold ibn_hold_ref ibn_hold 0

* start the operating point from the reference's design state
.include $ROOT/benches/iref_op.inc

* phases
vphib phib_src 0 pwl(0 {dvdd} 150u {dvdd} 150.0001u 0 160u 0 160.0001u {dvdd}
+ 200u {dvdd} 200.0001u 0 212.1u 0 212.1001u {dvdd} 230u {dvdd} 230.0001u 0)
vphi_n phi_n_src 0 pwl(0 {dvdd} 200.05u {dvdd} 200.0501u 0 210.05u 0 210.0501u {dvdd}
+ 230.05u {dvdd} 230.0501u 0)
rphib phib_src phib_in 1k
rphi_n phi_n_src phi_n_in 1k

* the IP's switch drivers: four kit cells on VDD, fed from the phases
xdrivers vdd 0 phi_n_in phib_in phi phi_n phib phib_n np_drivers

* The input follows the output through the source resistance, so that B1's offset drives no
* transconductor current.
ein src 0 out 0 1
rsrc src in 100k
vcap cap 0 0.6
* The charge into the held capacitor node, integrated by the simulator's own method on 1 pF
* (1 mV a femtocoulomb, 10 ms to forget the operating point's leakage): a trapezoidal sum of
* the current over the edges' spikes is fC off.
fsense 0 qsense vcap 1
csense qsense 0 1p
rsense qsense 0 1e10
cload out 0 2p
iprobe 0 ota pwl(0 0 40u 0 40.001u 1n 120u 1n 120.001u 0 150.5u 0 150.501u 0.2n 151.5u 0.2n 151.501u 0
+ 231u 0 231.001u 100n 232u 100n 232.001u 0)
xcore vdd 0 in out cap ota phi phi_n phib phib_n ibn_gm ibn_out ibn_hold np_core

* the integrating capacitor alone, charged by a known current
imain 0 main pwl(0 0 1u 0 1.001u 10n 11u 10n 11.001u 0)
xmain main 0 np_cap
rmain_dc main 0 1t

* a lone hold switch, closed, between two sources 1 mV apart, on its own drivers
vs2_phib s2_phib_in 0 {dvdd}
xs2_drivers vdd 0 s2_phib_in s2_phib_in s2_phi s2_phi_n s2_phib s2_phib_n np_drivers
vs2a s2a 0 0.6005
vs2b s2b 0 0.5995
xs2 s2a s2b s2_phib s2_phib_n vdd 0 np_tg

.options klu

.include $ROOT/netlist/np_drivers.spice

.control
set num_threads=1
save ota cap out main qsense phi phi_n phib phib_n i(vcap) i(vbias_gm) i(vbias_out) i(vbias_hold) i(vs2a) i(vs2b)
tran 5n 233u 0 2u
rusage time totiter

* bias and gates at the operating point (hold)
let iref_gm_na = i(vbias_gm)[0] * 1e9
let iref_out_na = i(vbias_out)[0] * 1e9
let iref_hold_na = i(vbias_hold)[0] * 1e9
echo "iref_gm_na = $&iref_gm_na"
echo "iref_out_na = $&iref_out_na"
echo "iref_hold_na = $&iref_hold_na"
let hold_phi = v(phi)[0]
let hold_phib = v(phib)[0]
echo "hold_phi = $&hold_phi"
echo "hold_phib = $&hold_phib"
let i_leak_fa = i(vcap)[0] * 1e15
echo "i_leak_fa = $&i_leak_fa"
let r_s2_kohm = 1e-3 / ((i(vs2b)[0] - i(vs2a)[0]) / 2) / 1e3
echo "r_s2_kohm = $&r_s2_kohm"

* hold: offset and impedance through S2
meas tran v_hold find v(ota) at=39u
meas tran v_hold_probed find v(ota) at=119u
meas tran v_cap find v(cap) at=39u
let vos_b2_mv = (v_hold - v_cap) * 1e3
let z_hold_mohm = (v_hold_probed - v_hold) / 1n / 1e6
echo "vos_b2_mv = $&vos_b2_mv"
echo "z_hold_mohm = $&z_hold_mohm"

* both open: capacitance on ota
meas tran open_phi find v(phi) at=150.4u
meas tran open_phib find v(phib) at=150.4u
meas tran v_open_before find v(ota) at=150.45u
meas tran v_open_after find v(ota) at=151.55u
let c_ota_ff = 0.2n * 1u / (v_open_after - v_open_before) * 1e15
echo "c_ota_ff = $&c_ota_ff"

* the capacitor alone
meas tran v_main_before find v(main) at=0.9u
meas tran v_main_after find v(main) at=11.1u
let c_main_pf = 10n * 10u / (v_main_after - v_main_before) * 1e12
echo "c_main_pf = $&c_main_pf"

* one period: ota's level before each edge and the charge that each edge leaves on the
* capacitor, each window running until the next edge's
meas tran v_held find v(ota) at=199.9u
meas tran v_floated find v(ota) at=200.045u
meas tran v_closed find v(ota) at=210.0u
meas tran v_opened find v(ota) at=210.095u
meas tran v_rehold find v(ota) at=229.9u
meas tran q_0 find v(qsense) at=199.9u
meas tran q_1 find v(qsense) at=200.025u
meas tran q_2 find v(qsense) at=205u
meas tran q_3 find v(qsense) at=210u
meas tran q_4 find v(qsense) at=210.075u
meas tran q_5 find v(qsense) at=229.9u
meas tran i_closed avg i(vcap) from=205u to=210u
let dv_floated_mv = (v_floated - v_held) * 1e3
let dv_closed_mv = (v_closed - v_cap) * 1e3
let dv_opened_mv = (v_opened - v_closed) * 1e3
let dv_rehold_mv = (v_rehold - v_held) * 1e3
let q_s2_off_fc = (q_1 - q_0) * 1e3
let q_s1_on_fc = (q_2 - q_1) * 1e3
let q_window_fc = (q_3 - q_2) * 1e3
let q_s1_off_fc = (q_4 - q_3) * 1e3
let q_s2_on_fc = (q_5 - q_4) * 1e3
let i_gm_fa = i_closed * 1e15
echo "dv_floated_mv = $&dv_floated_mv"
echo "dv_closed_mv = $&dv_closed_mv"
echo "dv_opened_mv = $&dv_opened_mv"
echo "dv_rehold_mv = $&dv_rehold_mv"
echo "q_s2_off_fc = $&q_s2_off_fc"
echo "q_s1_on_fc = $&q_s1_on_fc"
echo "q_window_fc = $&q_window_fc"
echo "q_s1_off_fc = $&q_s1_off_fc"
echo "q_s2_on_fc = $&q_s2_on_fc"
echo "i_gm_fa = $&i_gm_fa"

* track: S1's resistance to the held capacitor
meas tran track_phi find v(phi) at=230.9u
meas tran track_phib find v(phib) at=230.9u
meas tran v_track find v(ota) at=230.95u
meas tran v_track_probed find v(ota) at=231.95u
let r_s1_kohm = (v_track_probed - v_track) / 100n / 1e3
echo "r_s1_kohm = $&r_s1_kohm"
.endc
.end
