hold buffer loop gain in both switch states
* supplies, the buffer on its own source so that its current prints apart
vdd vdd 0 {vdd}
vdd_b2 vdd_b2 0 {vdd}

* bias from the reference, B2's through the ammeter vbias; its output-buffer unit into a diode
* like that buffer's own
xref vdd 0 ibn_gm ibn_out ibn_ref np_iref
vbias ibn_ref ibn 0
xout_load ibn_out ibn_out 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1

* start the operating point from the reference's design state
.include iref_op.inc

* capacitor voltage held by the measuring source
vcap cap 0 0.6

* generator outputs as DC levels, hold phase first
vphi_n phi_n_in 0 {dvdd}
vphib phib_in 0 {dvdd}

* the IP's switch drivers: four kit cells on VDD, fed from the phases
xdrivers vdd 0 phi_n_in phib_in phi phi_n phib phib_n np_drivers

* hold buffer, loop broken at inn by Tian's probe
xb2 vdd_b2 0 cap feedback hold ibn np_hold
vprobe feedback hold dc 0 ac 1
iprobe 0 hold dc 0 ac 0

* S2 onto ota, S1 from ota to the capacitor
xs2 hold ota phib phib_n vdd 0 np_tg
xs1 ota cap phi phi_n vdd 0 np_tg
* the transconductor's output on ota, its inputs at the capacitor voltage
xgm vdd 0 cap cap ota ibn_gm np_gm
* estimated wire load
cwire ota 0 30f

.include $ROOT/netlist/np_drivers.spice

.control
* one thread a run: CI runs a deck on each core
set num_threads=1
save hold ota feedback cap phi phi_n phib phib_n i(vdd) i(vdd_b2) i(vprobe) i(vbias)

* hold phase: S2 closed, S1 open
op
echo "hold_phi = $&v(phi)"
echo "hold_phi_n = $&v(phi_n)"
echo "hold_phib = $&v(phib)"
echo "hold_phib_n = $&v(phib_n)"
let supply_na = -(i(vdd) + i(vdd_b2))*1e9
let b2_na = -i(vdd_b2)*1e9
let offset_mv = (v(hold) - v(cap))*1e3
echo "supply_na = $&supply_na"
echo "b2_na = $&b2_na"
echo "offset_mv = $&offset_mv"
let iref_na = i(vbias)*1e9
echo "iref_na = $&iref_na"

ac dec 20 0.1 1g
let forward = -v(hold)/v(feedback)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 0.1 1g
let reverse = -(1 + i(vprobe))/i(vprobe)
let loop = (ac1.forward*reverse - 1)/(ac1.forward + reverse + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_closed_hz when loop_db=0 fall=1
meas ac phase_closed_deg find loop_deg at=ugf_closed_hz
* closed-loop output impedance: 1 A injected, probe shorted
meas ac zout_ohm find vm(hold) at=1
let pm_closed_deg = 180 + phase_closed_deg
let gain_db = loop_db[0]
let zout_mohm = zout_ohm/1e6
echo "gain_db = $&gain_db"
echo "ugf_closed_hz = $&ugf_closed_hz"
echo "pm_closed_deg = $&pm_closed_deg"
echo "zout_mohm = $&zout_mohm"

* track phase: S2 open, S1 closed
alter vphi_n dc=0
alter vphib dc=0
alter vprobe acmag=1
alter iprobe acmag=0
op
echo "track_phi = $&v(phi)"
echo "track_phi_n = $&v(phi_n)"
echo "track_phib = $&v(phib)"
echo "track_phib_n = $&v(phib_n)"
let b2_track_na = -i(vdd_b2)*1e9
echo "b2_track_na = $&b2_track_na"
let iref_na = i(vbias)*1e9
echo "iref_na = $&iref_na"

ac dec 20 0.1 1g
let forward = -v(hold)/v(feedback)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 0.1 1g
let reverse = -(1 + i(vprobe))/i(vprobe)
let loop = (ac3.forward*reverse - 1)/(ac3.forward + reverse + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_open_hz when loop_db=0 fall=1
meas ac phase_open_deg find loop_deg at=ugf_open_hz
let pm_open_deg = 180 + phase_open_deg
echo "ugf_open_hz = $&ugf_open_hz"
echo "pm_open_deg = $&pm_open_deg"

* worse of the two states
let pm_deg = ac2.pm_closed_deg
if pm_open_deg < ac2.pm_closed_deg
  let pm_deg = pm_open_deg
end
echo "pm_deg = $&pm_deg"
.endc
.end
