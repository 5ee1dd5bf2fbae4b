reference restart after a forced zero-current state
* Supplies ramped from 0 V in 1 ms, as in the start bench, so that the run needs no operating
* point: at ss_1v08_0c three of 30 mismatch samples found none with the supplies up (gmin and
* source stepping failed) and then stopped with 'timestep too small' on the diode stack.
vref vdd 0 pwl(0 0 1m {vdd})
vana vdda 0 pwl(0 0 1m {vdd})
vdig dvdd 0 pwl(0 0 1m {dvdd})

* reference
xref vdd 0 ibn_gm ibn_out ibn_hold np_iref

* consumers, the generator in reset, and the input source
vsrc src 0 pwl(0 0 1m 0.6)
.include consumers.inc

* force from 1.5 ms, after the reference has started, to the release at 4.5 ms, each clamp gate
* through 10 kOhm. In the last 1 ms of the force the injector's gate moves by under 1 mV and the
* supply current by under 1% at ss_1v08_0c (printed below); 20 ms of forcing gave 0.342 ms there.
* The clamps turn on over 100 us: with a 10 us edge one of 30 mismatch samples at ss_1v08_0c
* (sample 25) stopped with 'timestep too small' on the diode stack there. The release, which the
* measurement times, keeps its 10 us edge.
* The NMOS clamp rests at -0.3 V: at 0 V its leakage at the fast corner
* would pull the NMOS gate line down after the release.
vforce force_drive 0 pwl(0 -0.3 1.5m -0.3 1.6m {dvdd} 4.5m {dvdd} 4.51m -0.3)
rforce force_drive force 10k
vforce_n force_n_drive 0 pwl(0 {dvdd} 1.5m {dvdd} 1.6m 0 4.5m 0 4.51m {dvdd})
rforce_n force_n_drive force_n 10k

* clamps: the PMOS gate line to VDD, the NMOS gate line to VSS
xclamp_p xref.g4 force_n vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 m=1
xclamp_n xref.ng force 0 0 sg13_lv_nmos w=0.15u l=10u ng=1 m=1

* tolerances for picoamp currents, as in the other start decks
.option abstol=1e-15 chgtol=1e-17

* use KLU, because Sparse can spend most of a run re-pivoting
.options klu

.control
* one thread a run: CI runs a deck on each core
set num_threads=1
save v(force_n) i(vref) i(vgm) i(vout) i(vhold) v(xref.sense) v(phi) v(phi_n_gate) v(phib_gate) v(phib_n)
* restore trtol 7, which the XSPICE devices cut to 1 for the whole circuit
set xtrtol=7
* record 1.5 ms past the release, so that a reference that never restarts reads over 1 ms;
* steps of at most 5 us through the ramp, as in the start bench
tran 2u 6m 0 5u uic
rusage all

* switch gate voltages before the force (generator in reset: track)
meas tran op_phi find v(phi) at=1.4m
meas tran op_phi_n find v(phi_n_gate) at=1.4m
meas tran op_phib find v(phib_gate) at=1.4m
meas tran op_phib_n find v(phib_n) at=1.4m

* currents for the post script, timed from the release
let event = v(force_n)
let core = -i(vref) - i(vgm) - i(vout) - i(vhold)
let gm = i(vgm)
let out = i(vout)
let hold = i(vhold)
set wr_singlescale
set wr_vecnames
wrdata startup.txt event core gm out hold

* forced state: the injector's gate and the supply current over the last 1 ms of the force
meas tran sense_early find v(xref.sense) at=3.45m
meas tran sense_forced find v(xref.sense) at=4.45m
meas tran supply_early find i(vref) at=3.45m
meas tran supply_forced find i(vref) at=4.45m
echo "sense_forced_v = $&sense_forced"
let sense_drift_mv = (sense_forced - sense_early) * 1e3
echo "sense_drift_mv = $&sense_drift_mv"
let idd_forced_na = -supply_forced * 1e9
echo "idd_forced_na = $&idd_forced_na"
let idd_drift_pct = (supply_forced - supply_early) / supply_forced * 100
echo "idd_drift_pct = $&idd_drift_pct"
.endc
.end
