step response of the whole filter
* generator, out of reset after 1 us
* Outputs reach the analog side 10 us after the Verilog time: with steps of at most 5 us the
* co-simulation never has to run ahead of an analog step that could still be rejected.
vrst rst_n_a 0 pwl(0 0 1u 0 1.002u {dvdd})
.model generator d_cosim simulation="ivlng" delay=10u sim_args=["$ROOT/build/rtl/np_dutygen.vvp" "+period=1000" "+duty=100"]
.include generator.inc

* supplies
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* 50 mV step through the source resistance
vsrc src 0 pwl(0 0.575 1m 0.575 1.001m 0.625)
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
save v(out) v(src) v(xip.phi) v(xip.phi_n_gate) v(xip.phib_gate) v(xip.phib_n)
* restore trtol 7, which the XSPICE devices cut to 1 for the whole circuit
set xtrtol=7
tran 5u 22m 0 5u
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
let op_out = v(out)[0]
echo "op_out = $&op_out"

set wr_singlescale
set wr_vecnames
wrdata step.dat v(out) v(src)
let points = length(time)
echo "timepoints = $&points"
.endc
.end
