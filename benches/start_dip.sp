reference recovery from a supply dip
* Supplies ramped from 0 V in 1 ms with no operating point, as in the restart deck: at
* ss_1v08_0c ngspice finds the reference's operating point only by its transient fallback, and the
* run from that point stopped with 'timestep too small' on xref.p1_1 at 0.16 ms, before the dip.
* The reference has started and settled by 3 ms at every corner; the supply then dips to a quarter
* (1.2 V to 0.3 V at typical) for 1 ms.
vref vdd 0 pwl(0 0 1m {vdd} 3m {vdd} 3.01m {0.25*vdd} 4m {0.25*vdd} 4.01m {vdd})
vana vdda 0 pwl(0 0 1m {vdd} 3m {vdd} 3.01m {0.25*vdd} 4m {0.25*vdd} 4.01m {vdd})
vdig dvdd 0 pwl(0 0 1m {dvdd} 3m {dvdd} 3.01m {0.25*dvdd} 4m {0.25*dvdd} 4.01m {dvdd})

* tolerances for picoamp currents, as in the other start decks
.option abstol=1e-15 chgtol=1e-17

* reference
xref vdd 0 ibn_gm ibn_out ibn_hold np_iref

* consumers, the generator in reset, and the input source
vsrc src 0 pwl(0 0 1m 0.6 3m 0.6 3.01m 0.15 4m 0.15 4.01m 0.6)
.include consumers.inc

* use KLU, because Sparse can spend most of a run re-pivoting
.options klu

.control
* one thread a run: CI runs a deck on each core
set num_threads=1
save v(vdd) i(vref) i(vgm) i(vout) i(vhold) v(phi) v(phi_n_gate) v(phib_gate) v(phib_n)
* restore trtol 7, which the XSPICE devices cut to 1 for the whole circuit
set xtrtol=7
tran 2u 9m 0 5u uic
rusage all

* gate voltages with the supply up, before the dip (generator in reset: track)
meas tran up_phi find v(phi) at=2.9m
meas tran up_phi_n find v(phi_n_gate) at=2.9m
meas tran up_phib find v(phib_gate) at=2.9m
meas tran up_phib_n find v(phib_n) at=2.9m
let op_phi = up_phi
echo "op_phi = $&op_phi"
let op_phi_n = up_phi_n
echo "op_phi_n = $&op_phi_n"
let op_phib = up_phib
echo "op_phib = $&op_phib"
let op_phib_n = up_phib_n
echo "op_phib_n = $&op_phib_n"

* currents for the post script
let event = v(vdd)
let core = -i(vref) - i(vgm) - i(vout) - i(vhold)
let gm = i(vgm)
let out = i(vout)
let hold = i(vhold)
set wr_singlescale
set wr_vecnames
wrdata startup.txt event core gm out hold
.endc
.end
