capacitance on the transconductor's output in the drawn core
* supplies
vdd vdd 0 {vdd}

* bias lines at VSS: the nanoamp bias adds no charge worth counting to the junctions and
* overlaps on ota, and the core is measured alone
* The unbiased core's inner nodes rest on femtoamperes of leakage: gmin stepping's last Newton
* step needs 200 to 400 iterations at tt, and at ngspice's limit of 100 it fell back to a
* transient, which stopped short of settling (phi at -0.19 mV, hold 53 mV below its DC level).
* gmin 1e-15 as in the offset deck: dynamic gmin stepping then completes at tt and ff_1v32_70c;
* at ss_1v08_0c it still ends in the transient settle, and c_ota moves < 0.001 fF across settings.
.options itl1=500 itl2=200 gmin=1e-15

* generator outputs as DC levels: S1 and S2 both open, so ota sees only its own load
vphi_n phi_n_in 0 {dvdd}
vphib phib_in 0 0

* the IP's gate-line drivers on VDD, fed with the generator's DC levels
xphi phi phi_n_in vdd 0 sg13g2_inv_1
xphi_n phi_n phi_n_in vdd 0 sg13g2_buf_1
xphib phib phib_in vdd 0 sg13g2_buf_1
xphib_n phib_n phib_in vdd 0 sg13g2_inv_1

* input through the source resistance, capacitor voltage and ota held by measuring sources
vsrc src 0 0.6
rsrc src in 100k
vcap cap 0 0.6
vota ota 0 0.6 ac 1
cload out 0 2p

xcore vdd 0 in out cap ota phi phi_n phib phib_n 0 0 0 np_core

.include $ROOT/netlist/np_core.spice

.control
* one thread a run: CI runs a deck on each core
set num_threads=1
save phi phi_n phib phib_n i(vota)
op
echo "phi = $&v(phi)"
echo "phi_n = $&v(phi_n)"
echo "phib = $&v(phib)"
echo "phib_n = $&v(phib_n)"

* the current into ota at 1 MHz is its capacitance's
ac lin 1 1e6 1e6
let c_ota_ff = -imag(i(vota)) / (2 * pi * 1e6) * 1e15
echo "c_ota_ff = $&c_ota_ff"
.endc
.end
