power-up with the logic supply held off, then lagging
* The generator's outputs come from kit buffers on DVDD, held in reset (inputs low). DVDD stays at
* 0 V for 20 ms after VDD, past the filter's acquisition, then rises in 1 ms.
vdd vdd 0 pwl(0 0 1m {vdd})
vdvdd dvdd 0 pwl(0 0 20m 0 21m {dvdd})

* generator's output stage in reset, through the wiring's 1 kOhm
xout_phi_n phi_n_src 0 dvdd 0 sg13g2_buf_1
xout_phib phib_src 0 dvdd 0 sg13g2_buf_1
rphi_n phi_n_src phi_n 1k
rphib phib_src phib 1k

* tolerances for the unpowered buffers' floating outputs
* At ss_1v08_0c that node floats near 94 mV on leakage alone, and the ramp stops there with
* 'timestep too small' at 0.46 ms under abstol 1e-15 or chgtol 1e-17; these run through.
.option abstol=1e-16 chgtol=1e-18

* input at the acceptance common mode, up with the supply, through the source resistance
vsrc src 0 pwl(0 0 1m 0.6)
rsrc src in 100k

* filter and load
xip vdd 0 dvdd in out phi_n phib nonius_pole
cload out 0 2p

.include $ROOT/netlist/nonius_pole.spice
.include $ROOT/netlist/np_drivers.spice
.include $ROOT/netlist/np_core.spice

* use KLU, because Sparse can spend most of a run re-pivoting
.options klu

.control
* one thread a run: CI runs a deck on each core
set num_threads=1
save v(in) v(out) v(dvdd) v(xip.phi) v(xip.phi_n_gate) v(xip.phib_gate) v(xip.phib_n)
tran 5u 24m 0 20u uic
rusage all

* out - in with DVDD off, over the millisecond before it rises
let error_mv = (v(out) - v(in)) * 1e3
meas tran off_mv avg error_mv from=19m to=20m
* worst out - in while DVDD rises and after
meas tran lag_high_mv max error_mv from=20m to=24m
meas tran lag_low_mv min error_mv from=20m to=24m
let lag_mv = max(abs(lag_high_mv), abs(lag_low_mv))
echo "lag_mv = $&lag_mv"

* gate lines with DVDD off
meas tran off_phi find v(xip.phi) at=19.5m
meas tran off_phi_n find v(xip.phi_n_gate) at=19.5m
meas tran off_phib find v(xip.phib_gate) at=19.5m
meas tran off_phib_n find v(xip.phib_n) at=19.5m
.endc
.end
