transconductance of np_gm at zero input, for the mismatch samples

* The gm bench's sweep, noise and capacitance cost about 26 s a run; the mismatch rows read only
* the slope at zero input, which this bench takes the same way: a central difference over 4 mV
* about zero, the points 0.5 mV apart, the output held at 0.6 V.

* supplies
vdd vdd 0 {vdd}

* bias from the reference; its other two outputs into diodes like the buffers' own
xref vdd 0 ibn_gm ibn_out ibn_hold np_iref
xout_load ibn_out ibn_out 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xhold_load ibn_hold ibn_hold 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1

* inputs about 0.6 V common mode, output held at 0.6 V
vcommon common 0 0.6
vdiff diff 0 0
einp inp common diff 0 0.5
einn inn common diff 0 -0.5
vhold out 0 0.6

xgm vdd 0 inp inn out ibn_gm np_gm

.control
dc vdiff -2m 2m 0.5m
let iout = i(vhold)
let gm0_ns = (iout[8] - iout[0]) / 4m * 1e9
echo "gm0_ns = $&gm0_ns"
.endc
.end
