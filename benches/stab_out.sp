output buffer loop gain
* supplies, the buffer on its own source so that its current prints apart
vdd vdd 0 {vdd}
vdd_b1 vdd_b1 0 {vdd}

* bias from the reference, B1's through the ammeter vbias; its hold-buffer unit into a diode like
* that buffer's own
xref vdd 0 ibn_gm ibn_ref ibn_hold np_iref
vbias ibn_ref ibn 0
xhold_load ibn_hold ibn_hold 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1

* start the operating point from the reference's design state
.include iref_op.inc

* capacitor voltage held by the measuring source
vcap cap 0 0.6

* buffer, loop broken at inn by Tian's probe
xb1 vdd_b1 0 cap feedback out ibn np_buf
vprobe feedback out dc 0 ac 1
iprobe 0 out dc 0 ac 0

* load: 2 pF and the transconductor's inn gate
cload out 0 2p
* the transconductor, its inn on the output, its own output held at the common mode
xgm vdd 0 cap out ota ibn_gm np_gm
vota ota 0 0.6

.control
* one thread a run: CI runs a deck on each core
set num_threads=1
save out feedback cap i(vdd) i(vdd_b1) i(vprobe) i(vbias)

* operating point
op
let supply_na = -(i(vdd) + i(vdd_b1))*1e9
let b1_na = -i(vdd_b1)*1e9
let offset_mv = (v(out) - v(cap))*1e3
echo "supply_na = $&supply_na"
echo "b1_na = $&b1_na"
echo "offset_mv = $&offset_mv"
let iref_na = i(vbias) * 1e9
echo "iref_na = $&iref_na"

* voltage injection
ac dec 20 0.1 100meg
let forward = -v(out)/v(feedback)

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 0.1 100meg
let reverse = -(1 + i(vprobe))/i(vprobe)

* Tian's loop gain
let loop = (ac1.forward*reverse - 1)/(ac1.forward + reverse + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=ugf_hz
let pm_deg = 180 + phase_deg
let gain_db = loop_db[0]
echo "gain_db = $&gain_db"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
.endc
.end
