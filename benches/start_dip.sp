reference recovery from a supply dip
* supply dips to a quarter (1.2 V to 0.3 V at typical) for 1 ms
vref vdd 0 pwl(0 {vdd} 1m {vdd} 1.01m {0.25*vdd} 2m {0.25*vdd} 2.01m {vdd})
vana vdda 0 pwl(0 {vdd} 1m {vdd} 1.01m {0.25*vdd} 2m {0.25*vdd} 2.01m {vdd})
vdig dvdd 0 pwl(0 {dvdd} 1m {dvdd} 1.01m {0.25*dvdd} 2m {0.25*dvdd} 2.01m {dvdd})

* reference
xref vdd 0 ibn_gm ibn_out ibn_hold np_iref

* consumers, the generator in reset, and the input source
vsrc src 0 pwl(0 0.6 1m 0.6 1.01m 0.15 2m 0.15 2.01m 0.6)
.include consumers.inc

* use KLU, because Sparse can spend most of a run re-pivoting
.options klu

.control
save v(vdd) i(vref) i(vgm) i(vout) i(vhold) v(phi) v(phi_n_gate) v(phib_gate) v(phib_n)
* restore trtol 7, which the XSPICE devices cut to 1 for the whole circuit
set xtrtol=7
tran 2u 7m 0 5u
rusage all

* gate voltages at the operating point (generator in reset: track)
let op_phi = v(phi)[0]
echo "op_phi = $&op_phi"
let op_phi_n = v(phi_n_gate)[0]
echo "op_phi_n = $&op_phi_n"
let op_phib = v(phib_gate)[0]
echo "op_phib = $&op_phib"
let op_phib_n = v(phib_n)[0]
echo "op_phib_n = $&op_phib_n"

* currents for the post script
let event = v(vdd)
let core = -i(vref) - i(vgm) - i(vout) - i(vhold)
let gm = i(vgm)
let out = i(vout)
let hold = i(vhold)
set wr_singlescale
set wr_vecnames
wrdata startup.txt event core gm out hold
.endc
.end
