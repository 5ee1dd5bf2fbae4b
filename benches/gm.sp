transconductance of np_gm over a differential sweep

* supplies
vdd vdd 0 {vdd}
vsupply vdd vdd_gm 0

* bias from the reference; its other two outputs into diodes like the buffers' own
xref vdd 0 ibn_gm ibn_out ibn_hold np_iref
xout_load ibn_out ibn_out 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xhold_load ibn_hold ibn_hold 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vbias ibn_gm ibn 0

* start the operating point from the reference's design state
.include iref_op.inc

* inputs about 0.6 V common mode
vcommon common 0 0.6
vdiff diff 0 0 ac 1
einp inp common diff 0 0.5
einn inn common diff 0 -0.5

* output held at 0.6 V
* The 1 ohm holds the output for the sweep and becomes a noiseless 100 Mohm load for .noise.
vhold hold 0 0.6
rhold hold out 1 noisy=0

xgm vdd_gm 0 inp inn out ibn np_gm

.control
* one thread a run: CI runs a deck on each core
set num_threads=1
* operating point, supply current and the reference's output
op
let idd = (i(vsupply) + i(vbias)) * 1e9
echo "idd_na = $&idd"
let iref_na = i(vbias) * 1e9
echo "iref_na = $&iref_na"

* sweep and slope
* The slope is a central difference over 4 mV, because the solver's 0.2 pA of scatter in the
* output current reads as several percent of gm from one point to the next.
dc vdiff -60m 60m 0.5m
let iout = i(vhold)
let slope = (iout[8,240] - iout[0,232]) / 4m
let middle = 120
let gm0 = slope[middle - 4]
let gm0_ns = gm0 * 1e9
let dev_pct = 100 * vecmax(abs(slope[16,216] / gm0 - 1))
let vos_mv = -1000 * iout[middle] / gm0
echo "gm0_ns = $&gm0_ns"
echo "dev_pct = $&dev_pct"
echo "vos_mv = $&vos_mv"

* output capacitance at 1 MHz
alter vdiff ac=0
alter vhold ac=1
ac lin 1 1e6 1e6
let cout_ff = -imag(i(vhold)) / (2 * pi * 1e6) * 1e15
echo "cout_ff = $&cout_ff"

* input-referred noise
alter vdiff ac=1
alter vhold ac=0
alter rhold r=100meg
noise v(out) vdiff dec 10 0.1 10k
setplot noise1
let vn_1hz_nv = inoise_spectrum[10] * 1e9
let vn_10hz_nv = inoise_spectrum[20] * 1e9
let vn_white_nv = inoise_spectrum[40] * 1e9
echo "vn_1hz_nv = $&vn_1hz_nv"
echo "vn_10hz_nv = $&vn_10hz_nv"
echo "vn_white_nv = $&vn_white_nv"
noise v(out) vdiff dec 50 0.1 10
setplot noise4
let vn_band_uv = inoise_total * 1e6
let vn_flicker_uv = sqrt(inoise_total^2 - 9.9 * noise1.inoise_spectrum[40]^2) * 1e6
echo "vn_band_uv = $&vn_band_uv"
echo "vn_flicker_uv = $&vn_flicker_uv"
.endc
.end
