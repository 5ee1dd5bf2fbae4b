* Consumers of the reference as in the IP, with the generator held in reset (track)
* The deck supplies vdda, src and the reference outputs ibn_gm, ibn_out and ibn_hold.
* Each output reaches its consumer through a 0 V ammeter.
vgm ibn_gm ibn_gm_core 0
vout ibn_out ibn_out_core 0
vhold ibn_hold ibn_hold_core 0

* core, capacitor, source and load
rsrc src in 100k
xcore vdda 0 in out cap ota phi phi_n_gate phib_gate phib_n ibn_gm_core ibn_out_core ibn_hold_core np_core
xcap cap 0 np_cap
cload out 0 2p

* switch drivers on VDD, as in the IP
xphi phi phi_n vdda 0 sg13g2_inv_1
xphi_n phi_n_gate phi_n vdda 0 sg13g2_buf_1
xphib phib_gate phib vdda 0 sg13g2_buf_1
xphib_n phib_n phib vdda 0 sg13g2_inv_1

* generator in reset for the whole run
vrst rst_n_a 0 0
.model generator d_cosim simulation="ivlng" delay=10u sim_args=["$ROOT/build/rtl/np_dutygen.vvp" "+period=1000" "+duty=100"]
.include generator.inc

.include $ROOT/netlist/np_core.spice
