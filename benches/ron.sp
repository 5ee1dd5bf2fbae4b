switch on-resistance at mid-rail
* supplies
vdd vdd 0 {vdd}

* generator outputs as DC levels: track for S1, hold for S2
vphi_n phi_n_in 0 0
vphib phib_in 0 {dvdd}

* switch drivers, as in the IP
xdrivers vdd 0 phi_n_in phib_in phi phi_n phib phib_n np_drivers

* each switch between two measuring sources 1 mV apart about 0.6 V
vs1a s1a 0 0.6005
vs1b s1b 0 0.5995
xs1 s1a s1b phi phi_n vdd 0 np_tg
vs2a s2a 0 0.6005
vs2b s2b 0 0.5995
xs2 s2a s2b phib phib_n vdd 0 np_tg

.include $ROOT/netlist/np_drivers.spice

.control
* one thread a run: CI runs a deck on each core
set num_threads=1
save phi phi_n phib phib_n i(vs1a) i(vs1b) i(vs2a) i(vs2b)
op
echo "phi = $&v(phi)"
echo "phi_n = $&v(phi_n)"
echo "phib = $&v(phib)"
echo "phib_n = $&v(phib_n)"

* mean of both end currents, so junction leakage cancels
let ron_s1_kohm = 1e-3/((i(vs1b) - i(vs1a))/2)/1e3
let ron_s2_kohm = 1e-3/((i(vs2b) - i(vs2a))/2)/1e3
echo "ron_s1_kohm = $&ron_s1_kohm"
echo "ron_s2_kohm = $&ron_s2_kohm"
.endc
.end
