10 mHz mode of the whole filter: charge per window, hold leakage and offset at P = 10000, D = 1

* generator, out of reset after 1 us; its windows then fall about 11.3 us after each millisecond
* Outputs reach the analog side 10 us after the Verilog time (see the step bench).
vrst rst_n_a 0 pwl(0 0 1u 0 1.002u {dvdd})
.model generator d_cosim simulation="ivlng" delay=10u sim_args=["$ROOT/build/rtl/np_dutygen.vvp" "+period=10000" "+duty=1"]
.include generator.inc

* supplies
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* Source through the source resistance: at the operating point's level for seven periods, then
* 50 mV above it, then 50 mV below, each for seven periods. A window moves about 0.13 fC
* (3 uV on 40 pF), so the loop stays where it started and each phase holds one input difference.
* Steps fall midway between the windows.
vsrc src 0 pwl(0 0.6 7.5m 0.6 7.501m 0.65 14.5m 0.65 14.501m 0.55)
rsrc src in 100k

* filter and load
xip vdd 0 dvdd in out phi_n phib nonius_pole
cload out 0 2p

* Copy of the filter whose capacitor node a source holds at the filter's level, for the current
* into that node between the windows. Each cap_cmim unit is 2 pF behind 55 mOhm, and at 0.6 V
* ngspice rounds the current through those resistors to tens of femtoamperes: a lone np_cap fed
* 44.6 fA read -16 fA over 10 ms with 5 us steps, 66 fA with 2 us and 124 fA with 10 us, so the
* filter's own capacitor cannot show that current. A source that followed the filter's capacitor
* stopped the run at the copy's first windows (timestep too small), so this one is fixed at the
* level of the filter's capacitor at the operating point at tt (op_cap), which the analysis checks.
.param cap_level = 0.5987
rsrc_h src in_h 100k
rphi_n_h phi_n_src phi_n_h 1k
rphib_h phib_src phib_h 1k
xcore_h vdd 0 in_h out_h cap_h ota_h phi_h phi_n_gate_h phib_gate_h phib_n_h ibn_gm_h ibn_out_h ibn_hold_h np_core
vcap_h cap_h 0 {cap_level}
xref_h vdd 0 ibn_gm_h ibn_out_h ibn_hold_h np_iref
xdrivers_h vdd 0 phi_n_h phib_h phi_h phi_n_gate_h phib_gate_h phib_n_h np_drivers
cw_out_h out_h 0 10f
cw_in_h in_h 0 10f
cw_ibn_gm_h ibn_gm_h 0 5f
cw_ibn_out_h ibn_out_h 0 5f
cw_ibn_hold_h ibn_hold_h 0 5f
cload_h out_h 0 2p

* replica of the transconductor as in the gm bench, its inputs across the source's steps
xref_r vdd 0 ibn_gm_r ibn_out_r ibn_hold_r np_iref
xout_load_r ibn_out_r ibn_out_r 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xhold_load_r ibn_hold_r ibn_hold_r 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vcm_r cm_r 0 0.6
vhold_r hold_r 0 0.6
rhold_r hold_r out_r 1 noisy=0
xgm_r vdd 0 src cm_r out_r ibn_gm_r np_gm

* replica of the capacitor on a 0.58 to 0.62 V ramp over the run (about 76 pA), for its value
vramp_c ramp_c 0 pwl(0 0.58 21.1m 0.62)
xcap_r ramp_c 0 np_cap

* reltol 1e-4: with the configuration's 1e-3 the steps around the gate lines' edges grow so long
* that the window from phib's fall to phi's fall read 73 to 100 ns in one run, not 98 ns
.option reltol=1e-4

* A femtosiemens gmin, as in the offset bench: were the operating point to need source stepping,
* the default 1 pS from each node would draw picoamps off the capacitor, against 0.13 pA that a
* window moves on average over a period
.option gmin=1e-15

.include $ROOT/netlist/nonius_pole.spice
.include $ROOT/netlist/np_drivers.spice
.include $ROOT/netlist/np_core.spice

* use KLU, because Sparse can spend most of a run re-pivoting
.options klu

.control
* one thread a run: CI runs a deck on each core
set num_threads=1
save v(xip.cap) v(in) v(out) v(src) v(cm_r) i(vhold_r) v(ramp_c) i(vramp_c) v(xip.ota) i(vcap_h) v(cap_h) v(ota_h)
+ v(xip.phi) v(xip.phi_n_gate) v(xip.phib_gate) v(xip.phib_n) v(phi_h) v(phib_gate_h)
* restore trtol 7, which the XSPICE devices cut to 1 for the whole circuit
set xtrtol=7
tran 5u 21.1m 0 5u
rusage all

* gate voltages at the operating point, where the generator's outputs are all zero (track)
let op_phi = v(xip.phi)[0]
echo "op_phi = $&op_phi"
let op_phi_n = v(xip.phi_n_gate)[0]
echo "op_phi_n = $&op_phi_n"
let op_phib = v(xip.phib_gate)[0]
echo "op_phib = $&op_phib"
let op_phib_n = v(xip.phib_n)[0]
echo "op_phib_n = $&op_phib_n"
let op_phi_copy = v(phi_h)[0]
echo "op_phi_copy = $&op_phi_copy"
let op_cap = v(xip.cap)[0]
echo "op_cap = $&op_cap"
let op_out_minus_in_mv = (v(out)[0] - v(src)[0]) * 1e3
echo "op_out_minus_in_mv = $&op_out_minus_in_mv"

set wr_singlescale
set wr_vecnames
wrdata tenmhz.dat v(xip.cap) v(in) v(out) v(src) v(cm_r) i(vhold_r) v(ramp_c) i(vramp_c) v(xip.ota) i(vcap_h) v(cap_h) v(ota_h)
+ v(xip.phi) v(xip.phib_gate) v(phi_h)
let points = length(time)
echo "timepoints = $&points"
.endc
.end
