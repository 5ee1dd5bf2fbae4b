* nonius_pole: sub-hertz gm-C low-pass filter

.subckt nonius_pole VDD VSS DVDD in out phi_n phib

* filter core
xcore VDD VSS in out cap ota phi phi_n_gate phib_gate phib_n ibn_gm ibn_out ibn_hold np_core
xcap cap VSS np_cap

* bias
xref VDD VSS ibn_gm ibn_out ibn_hold np_iref

* switch drivers on DVDD, one kit stage for each gate line
xphi phi phi_n DVDD VSS sg13g2_inv_1
xphi_n phi_n_gate phi_n DVDD VSS sg13g2_buf_1
xphib phib_gate phib DVDD VSS sg13g2_buf_1
xphib_n phib_n phib DVDD VSS sg13g2_inv_1

* estimated wire loads outside the drawn core
cw_cap cap VSS 20f
cw_out out VSS 10f
cw_in in VSS 10f
cw_ibn_gm ibn_gm VSS 5f
cw_ibn_out ibn_out VSS 5f
cw_ibn_hold ibn_hold VSS 5f

.ends nonius_pole
