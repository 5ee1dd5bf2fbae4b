input-referred noise, switch held closed
* Generator outputs held at DC, both low (track: S1 closed, S2 open), through the kit drivers
vphi_n phi_n_src 0 0
vphib phib_src 0 0
rphi_n phi_n_src phi_n 1k
rphib phib_src phib 1k

* supplies
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* input at the acceptance common mode through the source resistance
vsrc src 0 dc 0.6 ac 1
rsrc src in 100k

* filter and load
xip vdd 0 dvdd in out phi_n phib nonius_pole
cload out 0 2p

.include $ROOT/netlist/nonius_pole.spice
.include $ROOT/netlist/np_drivers.spice
.include $ROOT/netlist/np_core.spice

* start the operating point from the reference's design state, as iref_op.inc one level down
.nodeset v(xip.xref.g4)={vdd - 0.29} v(xip.xref.x)={vdd - 0.15} v(xip.xref.gs)={vdd - 0.70}
+ v(xip.xref.ng)=0.24
.options itl1=500 itl2=200

.control
* one thread a run: CI runs a deck on each core
set num_threads=1
op
let op_phi = v(xip.phi)
echo "op_phi = $&op_phi"
let op_phi_n = v(xip.phi_n_gate)
echo "op_phi_n = $&op_phi_n"
let op_phib = v(xip.phib_gate)
echo "op_phib = $&op_phib"
let op_phib_n = v(xip.phib_n)
echo "op_phib_n = $&op_phib_n"
* the reference's output into the transconductor: the channel currents of its eight units
let iref = 0
foreach unit 1 2 3 4 5 6 7 8
  let iref = iref + @n.xip.xref.xmog{$unit}.nsg13_lv_pmos[ids]
end
let iref_na = iref * 1e9
echo "iref_na = $&iref_na"

noise v(out) vsrc dec 100 0.1 10
setplot noise1

* input-referred density shaped by the ideal 10 Hz first-order response, integrated over 0.1 to 10 Hz
let shaped = inoise_spectrum * inoise_spectrum / (1 + (frequency / 10) ^ 2)
let area = integ(shaped)
let vn_uvrms = sqrt(area[length(area) - 1]) * 1e6
echo "vn_uvrms = $&vn_uvrms"
let density_1hz = inoise_spectrum[100] * 1e9
echo "vn_1hz_nv = $&density_1hz"
.endc
.end
