transconductance of np_gm at zero input, for the mismatch samples

* The gm bench's sweep, noise and capacitance cost about 26 s a run; the mismatch rows read only
* the slope at zero input, which this bench takes the same way: a central difference over 4 mV
* about zero, the points 0.5 mV apart, the output held at 0.6 V.

.include gm_zero.inc

.control
* one thread a run: CI runs a deck on each core
set num_threads=1
dc vdiff -2m 2m 0.5m
let iout = i(vhold)
let gm0_ns = (iout[8] - iout[0]) / 4m * 1e9
echo "gm0_ns = $&gm0_ns"
* the reference's output into the transconductor at zero input
let iref_na = i(vbias)[4] * 1e9
echo "iref_na = $&iref_na"
.endc
.end
