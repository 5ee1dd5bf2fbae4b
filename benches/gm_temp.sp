transconductance of np_gm at 0, 27 and 70 C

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
* slope at zero input over 8 mV, one temperature at a time
option temp=0
dc vdiff -4m 4m 4m
let gm_ns = (i(vhold)[2] - i(vhold)[0]) / 8m * 1e9
option temp=27
dc vdiff -4m 4m 4m
let gm_ns = (i(vhold)[2] - i(vhold)[0]) / 8m * 1e9
option temp=70
dc vdiff -4m 4m 4m
let gm_ns = (i(vhold)[2] - i(vhold)[0]) / 8m * 1e9

* spread against 27 C
let gm0_0c_ns = dc1.gm_ns
let gm0_27c_ns = dc2.gm_ns
let gm0_70c_ns = dc3.gm_ns
let cold_pct = 100 * abs(gm0_0c_ns / gm0_27c_ns - 1)
let hot_pct = 100 * abs(gm0_70c_ns / gm0_27c_ns - 1)
echo "gm0_0c_ns = $&gm0_0c_ns"
echo "gm0_27c_ns = $&gm0_27c_ns"
echo "gm0_70c_ns = $&gm0_70c_ns"
echo "cold_pct = $&cold_pct"
echo "hot_pct = $&hot_pct"
.endc
.end
