transconductor output current over its input and output voltages, for the filter model
* In the filter the transconductor's inn and its output both sit at the output voltage, so the
* grids hold inn and the output at vo and put the error e = inp - inn on inp.

* supplies
vdd vdd 0 {vdd}

* bias from the reference; its other two outputs into diodes like the buffers' own
xref vdd 0 ibn_gm ibn_out ibn_hold np_iref
xout_load ibn_out ibn_out 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xhold_load ibn_hold ibn_hold 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vbias ibn_gm ibn 0

* start the operating point from the reference's design state
.include $ROOT/benches/iref_op.inc

* output voltage on inn, error on inp
vout vo 0 0.6
vdiff inp vo 0

* output held at vo plus vshift by the measuring source
vshift oh vo 0
vmeas out oh 0

xgm vdd 0 inp vo out ibn np_gm

* the coarse grid's output range follows the supply, to 100 mV from either rail (nearer the rails
* each point costs several times as much at ss_1v08_0c)
.csparam vo_top={vdd - 0.1}

.control
set num_threads=1
save vo inp i(vmeas) i(vbias)
set wr_singlescale
set wr_vecnames

* operating point the small-signal figures rest on
op
let iref_na = i(vbias) * 1e9
echo "iref_na = $&iref_na"

* fine grid about 0.6 V for the step and the cut-off
dc vdiff -60m 60m 2m vout 0.55 0.65 0.05
let iout = i(vmeas)
wrdata gm_fine.dat v(inp) v(vo) iout
let gm_points = length(iout)
echo "gm_fine_points = $&gm_points"

* coarse grid over the output range for the large-signal response: at 1 Hz the error is about a
* tenth of the amplitude, so the grid's 60 mV hold amplitudes to about 0.5 V
setplot const
dc vdiff -60m 60m 10m vout 0.1 $&vo_top 0.05
let iout = i(vmeas)
wrdata gm_coarse.dat v(inp) v(vo) iout
let gm_points = length(iout)
echo "gm_coarse_points = $&gm_points"

* output alone moved, inputs fixed at 0.6 V
setplot const
dc vshift -50m 50m 5m
let iout = i(vmeas)
let go_ns = -(iout[20] - iout[0]) / 100m * 1e9
echo "go_ns = $&go_ns"
.endc
.end
