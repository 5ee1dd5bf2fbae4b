* nonius_pole: sub-hertz gm-C low-pass filter

.subckt nonius_pole VDD VSS in out phi_n phib

* filter core
xcore VDD VSS in out cap ota phi phi_n_gate phib_gate phib_n ibn_gm ibn_out ibn_hold np_core
xcap cap VSS np_cap

* bias
xref VDD VSS ibn_gm ibn_out ibn_hold np_iref

* switch drivers, one kit stage for each gate line
* They sit on VDD, so that generator outputs at 0 V, whether in reset or unpowered, close S1 and
* open S2 (track). On DVDD, an unpowered logic side left both PMOS halves on.
xphi phi phi_n VDD VSS sg13g2_inv_1
xphi_n phi_n_gate phi_n VDD VSS sg13g2_buf_1
xphib phib_gate phib VDD VSS sg13g2_buf_1
xphib_n phib_n phib VDD VSS sg13g2_inv_1

* estimated wire loads outside the drawn core
cw_cap cap VSS 20f
cw_out out VSS 10f
cw_in in VSS 10f
cw_ibn_gm ibn_gm VSS 5f
cw_ibn_out ibn_out VSS 5f
cw_ibn_hold ibn_hold VSS 5f

.ends nonius_pole
