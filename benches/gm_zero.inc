* np_gm biased by the reference through the ammeter vbias, inputs at 0.6 V common mode with the
* differential source vdiff, output held at 0.6 V by vhold (the gm_temp and gm0 benches)

* supplies
vdd vdd 0 {vdd}

* bias from the reference; its other two outputs into diodes like the buffers' own
xref vdd 0 ibn_gm ibn_out ibn_hold np_iref
xout_load ibn_out ibn_out 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xhold_load ibn_hold ibn_hold 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vbias ibn_gm ibn 0

* start the operating point from the reference's design state
.include iref_op.inc

* inputs about 0.6 V common mode, output held at 0.6 V
vcommon common 0 0.6
vdiff diff 0 0
einp inp common diff 0 0.5
einn inn common diff 0 -0.5
vhold out 0 0.6

xgm vdd 0 inp inn out ibn np_gm
