analog supply current of the running filter
* generator, out of reset after 1 us
* Outputs reach the analog side 10 us after the Verilog time (see the step bench).
vrst rst_n_a 0 pwl(0 0 1u 0 1.002u {dvdd})
.model generator d_cosim simulation="ivlng" delay=10u sim_args=["$ROOT/build/rtl/np_dutygen.vvp" "+period=1000" "+duty=100"]
.include generator.inc

* supplies, the analog one measured alone with the switch drivers' gate lines on it
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* input at mid-rail through the source resistance
vsrc src 0 0.6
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
save i(vdd) v(xip.phi) v(xip.phi_n_gate) v(xip.phib_gate) v(xip.phib_n)
* restore trtol 7, which the XSPICE devices cut to 1 for the whole circuit
set xtrtol=7
tran 5u 3m 0 5u
rusage all

* gate voltages at the operating point (track)
let op_phi = v(xip.phi)[0]
echo "op_phi = $&op_phi"
let op_phi_n = v(xip.phi_n_gate)[0]
echo "op_phi_n = $&op_phi_n"
let op_phib = v(xip.phib_gate)[0]
echo "op_phib = $&op_phib"
let op_phib_n = v(xip.phib_n)[0]
echo "op_phib_n = $&op_phib_n"

* mean over twenty whole clock periods once running
meas tran ia_mean avg i(vdd) from=1m to=3m
let ia_na = -ia_mean * 1e9
echo "ia_na = $&ia_na"
.endc
.end
