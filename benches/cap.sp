integrating capacitor value
* capacitor driven at 1 kHz about 0.6 V
vtop top 0 dc 0.6 ac 1
xc top 0 np_cap

.control
* one thread a run: CI runs a deck on each core
set num_threads=1
save i(vtop)
ac lin 1 1k 1k
let cap_pf = imag(-i(vtop))/(2*pi*1e3)*1e12
echo "cap_pf = $&cap_pf"
.endc
.end
