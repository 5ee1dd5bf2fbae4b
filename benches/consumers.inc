* Consumers of the reference as in the IP, with the generator held in reset (track)
* The deck supplies vdda, dvdd, src and the reference outputs ibn_gm, ibn_out and ibn_hold.
* Each output reaches its consumer through a 0 V ammeter.
vgm ibn_gm ibn_gm_core 0
vout ibn_out ibn_out_core 0
vhold ibn_hold ibn_hold_core 0

* core, capacitor, source and load
rsrc src in 100k
xcore vdda 0 in out cap ota phi phi_n_gate phib_gate phib_n ibn_gm_core ibn_out_core ibn_hold_core np_core
xcap cap 0 np_cap
cload out 0 2p

* switch drivers, as in the IP
xdrivers vdda 0 phi_n phib phi phi_n_gate phib_gate phib_n np_drivers

* generator in reset for the whole run
vrst rst_n_a 0 0
.model generator d_cosim simulation="ivlng" delay=10u sim_args=["$ROOT/build/rtl/np_dutygen.vvp" "+period=1000" "+duty=100"]
.include generator.inc

.include $ROOT/netlist/np_core.spice
.include $ROOT/netlist/np_drivers.spice
