reference restart after a forced zero-current state
* supplies up throughout
vref vdd 0 {vdd}
vana vdda 0 {vdd}
vdig dvdd 0 {dvdd}

* reference
xref vdd 0 ibn_gm ibn_out ibn_hold np_iref

* consumers, the generator in reset, and the input source
vsrc src 0 0.6
.include consumers.inc

* force pulses from 1 ms to 21 ms, each through 10 kOhm
* the NMOS clamp rests at -0.3 V: at 0 V its leakage at the fast corner
* would pull the NMOS gate line down after the release
vforce force_drive 0 pulse(-0.3 {dvdd} 1m 10u 10u 20m 100m)
rforce force_drive force 10k
vforce_n force_n_drive 0 pulse({dvdd} 0 1m 10u 10u 20m 100m)
rforce_n force_n_drive force_n 10k

* clamps: the PMOS gate line to VDD, the NMOS gate line to VSS
xclamp_p xref.g4 force_n vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 m=1
xclamp_n xref.ng force 0 0 sg13_lv_nmos w=0.15u l=10u ng=1 m=1

* use KLU, because Sparse can spend most of a run re-pivoting
.options klu

.control
save v(force_n) i(vref) i(vgm) i(vout) i(vhold) v(xref.sense) v(phi) v(phi_n_gate) v(phib_gate) v(phib_n)
* restore trtol 7, which the XSPICE devices cut to 1 for the whole circuit
set xtrtol=7
tran 5u 31m 0 20u
rusage all

* gate voltages at the operating point (generator in reset: track)
let op_phi = v(phi)[0]
echo "op_phi = $&op_phi"
let op_phi_n = v(phi_n_gate)[0]
echo "op_phi_n = $&op_phi_n"
let op_phib = v(phib_gate)[0]
echo "op_phib = $&op_phib"
let op_phib_n = v(phib_n)[0]
echo "op_phib_n = $&op_phib_n"

* currents for the post script, timed from the release
let event = v(force_n)
let core = -i(vref) - i(vgm) - i(vout) - i(vhold)
let gm = i(vgm)
let out = i(vout)
let hold = i(vhold)
set wr_singlescale
set wr_vecnames
wrdata startup.txt event core gm out hold
meas tran sense_forced find v(xref.sense) at=20.9m
echo "sense_forced_v = $&sense_forced"
.endc
.end
