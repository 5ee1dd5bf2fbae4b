reference start-up from a 10 us supply ramp
* supplies ramped from 0 V: the reference alone on vref
vref vdd 0 pwl(0 0 10u {vdd})
vana vdda 0 pwl(0 0 10u {vdd})
vdig dvdd 0 pwl(0 0 10u {dvdd})

* tolerances for femtoamp currents
* With the default 1 pA current tolerance the slow, cold start stopped with 'timestep too small' on
* g4; with KLU and the reference sized for matching, 1e-15 still stops at ss_1v08_0c on the first
* node of the diode stack (xref.p1_1); with 1e-16 it runs through.
.option abstol=1e-16 chgtol=1e-18

* reference
xref vdd 0 ibn_gm ibn_out ibn_hold np_iref

* consumers, the generator in reset, and the input source
vsrc src 0 pwl(0 0 10u 0.6)
.include consumers.inc

* use KLU, because Sparse can spend most of a run re-pivoting
.options klu

.control
* one thread a run: CI runs a deck on each core
set num_threads=1
save v(vdd) i(vref) i(vgm) i(vout) i(vhold)
* restore trtol 7, which the XSPICE devices cut to 1 for the whole circuit
set xtrtol=7
tran 2u 5m 0 5u uic
rusage all

* currents for the post script
let event = v(vdd)
let core = -i(vref) - i(vgm) - i(vout) - i(vhold)
let gm = i(vgm)
let out = i(vout)
let hold = i(vhold)
set wr_singlescale
set wr_vecnames
wrdata startup.txt event core gm out hold

* supply current of the reference at the end
meas tran supply_avg avg i(vref) from=4.5m to=5m
let idd_na = -supply_avg * 1e9
echo "idd_na = $&idd_na"
.endc
.end
