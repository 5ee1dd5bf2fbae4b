input-referred noise of the transconductor and of the output buffer, for the filter model
* Default solver: KLU breaks .noise.

* supplies
vdd vdd 0 {vdd}

* bias from the reference; its hold-buffer unit into a diode like that buffer's own
xref vdd 0 ibn_gm ibn_out ibn_hold np_iref
xhold_load ibn_hold ibn_hold 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vbias ibn_gm ibn 0

* start the operating point from the reference's design state
.include $ROOT/benches/iref_op.inc

* transconductor, inputs about 0.6 V common mode
vcommon common 0 0.6
vdiff diff 0 0 ac 1
einp inp common diff 0 0.5
einn inn common diff 0 -0.5
* The noiseless 100 Mohm stands for the capacitor's node, so that gain and noise read at out.
vhold hold 0 0.6
rhold hold ota 100meg noisy=0
xgm vdd 0 inp inn ota ibn np_gm

* output buffer as in the filter: the capacitor voltage in, the 2 pF load out
vcap cap 0 0.6 ac 0
xb1 vdd 0 cap out out ibn_out np_buf
cload out 0 2p

* the follower's range follows the supply
.csparam vin_top={vdd - 0.05}

.control
set num_threads=1
op
let iref_na = i(vbias) * 1e9
echo "iref_na = $&iref_na"
let b1_offset_mv = (v(out) - v(cap)) * 1e3
echo "b1_offset_mv = $&b1_offset_mv"

set wr_singlescale
set wr_vecnames

* output buffer's large-signal transfer
dc vcap 0.05 $&vin_top 20m
wrdata b1_transfer.dat v(out)

setplot const
noise v(ota) vdiff dec 10 0.1 100k
setplot noise1
let density = inoise_spectrum
wrdata noise_gm.dat density
setplot const
alter vdiff ac=0
alter vcap ac=1
noise v(out) vcap dec 10 0.1 100k
setplot noise3
let density = inoise_spectrum
wrdata noise_b1.dat density
.endc
.end
