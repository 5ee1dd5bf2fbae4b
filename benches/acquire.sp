power-up acquisition of the whole filter
* generator held in reset (track) through power-up, released into 10% duty at 20 ms
* Outputs reach the analog side 10 us after the Verilog time (see the step bench).
vrst rst_n_a 0 pwl(0 0 20m 0 20.002m {dvdd})
.model generator d_cosim simulation="ivlng" delay=10u sim_args=["$ROOT/build/rtl/np_dutygen.vvp" "+period=1000" "+duty=100"]
.include generator.inc

* supplies ramped from 0 V in 1 ms, every node and the capacitor empty
vdd vdd 0 pwl(0 0 1m {vdd})
vdvdd dvdd 0 pwl(0 0 1m {dvdd})

* tolerances for picoamp currents, as in the start-up decks
* With the default 1e-14 current tolerance the slow, cold ramp of the matched reference stops with
* 'timestep too small' (reported on phi_n) at 0.47 ms at ss_1v08_0c; with 1e-15 it runs through.
.option abstol=1e-15 chgtol=1e-17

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
save v(vdd) v(in) v(out) v(xip.cap)
* restore trtol 7, which the XSPICE devices cut to 1 for the whole circuit
set xtrtol=7
tran 5u 32m 0 5u uic
rusage all

set wr_singlescale
set wr_vecnames
let supply = v(vdd)
let input = v(in)
let output = v(out)
wrdata acquire.dat supply input output
.endc
.end
