step response of the whole filter, short record for the filter model
* The step bench's circuit and 50 mV step at the same corner, the step at 0.5 ms and the record
* 4.6 ms long instead of 22 ms: the model bench fits both the transistors and the model from 1 ms
* after the step over 3 ms, past the release's and the step's kicks of about 1.5 mV that the
* loop's time constant does not describe (on the step bench's tt record, fits from 1 ms after its
* step over 3, 4 and 8 ms give 10.063, 10.083 and 10.117 Hz).
* Outputs reach the analog side 10 us after the Verilog time (see the step bench).
vrst rst_n_a 0 pwl(0 0 1u 0 1.002u {dvdd})
.model generator d_cosim simulation="ivlng" delay=10u sim_args=["./np_dutygen.vvp" "+period=1000" "+duty=100"]
.include $ROOT/benches/generator.inc

* supplies
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* 50 mV step through the source resistance
vsrc src 0 pwl(0 0.575 0.5m 0.575 0.501m 0.625)
rsrc src in 100k

* filter and load
xip vdd 0 dvdd in out phi_n phib nonius_pole
cload out 0 2p

* the IP's top level; the drawn core comes from the configuration's netlist
.include $ROOT/netlist/nonius_pole.spice
.include $ROOT/netlist/np_drivers.spice

* use KLU, because Sparse can spend most of a run re-pivoting
.options klu

.control
set num_threads=1
save v(out) v(src) v(xip.phi) v(xip.phib_gate)
* restore trtol 7, which the XSPICE devices cut to 1 for the whole circuit
set xtrtol=7
tran 5u 4.6m 0 5u
rusage all

* gate voltages at the operating point, where the generator's outputs are all zero (track)
let op_phi = v(xip.phi)[0]
echo "op_phi = $&op_phi"
let op_phib = v(xip.phib_gate)[0]
echo "op_phib = $&op_phib"

set wr_singlescale
set wr_vecnames
wrdata model_step.dat v(out) v(src)
let points = length(time)
echo "timepoints = $&points"
.endc
.end
