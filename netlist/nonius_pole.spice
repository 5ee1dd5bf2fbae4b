* nonius_pole: sub-hertz gm-C low-pass filter

.subckt nonius_pole VDD VSS DVDD in out phi_n phib

* filter core
xcore VDD VSS in out cap ota phi phi_n_gate phib_gate phib_n ibn_gm ibn_out ibn_hold np_core
xcap cap VSS np_cap

* bias
xref VDD VSS ibn_gm ibn_out ibn_hold np_iref

* switch drivers
* The four gate lines sit on VDD, so that generator outputs at 0 V, in reset or unpowered, close
* S1 and open S2 (track). On DVDD, an unpowered logic side left both PMOS halves on. No device
* of the IP sits on DVDD now; the port stays in the IP's port list, for the generator's supply
* and the level that the phases arrive at, which must be VDD's.
xdrivers VDD VSS phi_n phib phi phi_n_gate phib_gate phib_n np_drivers

* estimated wire loads outside the drawn core
cw_cap cap VSS 20f
cw_out out VSS 10f
cw_in in VSS 10f
cw_ibn_gm ibn_gm VSS 5f
cw_ibn_out ibn_out VSS 5f
cw_ibn_hold ibn_hold VSS 5f

.ends nonius_pole
