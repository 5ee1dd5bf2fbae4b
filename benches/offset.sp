input-to-output offset of the running filter

* generator in reset (track) for t_track, then running
* Outputs reach the analog side 10 us after the Verilog time (see the step bench).
.param t_track = 1u
vrst rst_n_a 0 pwl(0 0 {t_track} 0 {t_track + 2n} {dvdd})
.model generator d_cosim simulation="ivlng" delay=10u sim_args=["$ROOT/build/rtl/np_dutygen.vvp" "+period=1000" "+duty=100"]
.include generator.inc

* supplies
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* input at the acceptance common mode through the source resistance
* A 10 mV doublet, up for 1 ms and down for 1 ms from 1.05 ms after the release, moves the output
* by a known 0.6 mV, so the record pins the running loop's time constant; the source ends where
* it began. Edges fall midway between the charge windows.
.param doublet = 10m
vsrc src 0 pwl(0 0.6 {t_track + 1.05m} 0.6 {t_track + 1.051m} {0.6 + doublet}
+ {t_track + 2.05m} {0.6 + doublet} {t_track + 2.051m} {0.6 - doublet}
+ {t_track + 3.05m} {0.6 - doublet} {t_track + 3.051m} 0.6)
rsrc src in 100k

* filter and load
xip vdd 0 dvdd in out phi_n phib nonius_pole
cload out 0 2p

* A guess for the operating point, which it reaches from here by gmin stepping. Without it one
* mismatch sample at ss_1v08_0c failed every stepping method, and ngspice's transient fallback
* left the 40 pF empty (out at 17 mV), so that run recorded an acquisition, not an offset.
.nodeset v(out)=0.6 v(xip.cap)=0.6

* A sample whose operating point needs ngspice's source stepping runs its transient with gmin from
* every node to ground: at the default 1 pS about 40 nodes at the capacitor's voltage draw some
* 23 pA off the 40 pF in hold, and the running offset moved by -8 mV in three of 30 samples at tt.
* At 1 fS that shunt is a thousandth: sample 27 then gave +1.05 mV after source stepping against
* +1.06 mV from gmin stepping, and the typical run moved from 0.1877 to 0.1869 mV.
.option gmin=1e-15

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
tran 5u 4.5m 0 5u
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
let track_offset_mv = (v(out)[0] - v(src)[0]) * 1e3
echo "track_offset_mv = $&track_offset_mv"

set wr_singlescale
set wr_vecnames
wrdata offset.dat v(out) v(src) v(xip.phi)
.endc
.end
