transconductance of np_gm at 0, 27 and 70 C

.include gm_zero.inc

.control
* one thread a run: CI runs a deck on each core
set num_threads=1
* slope at zero input over 8 mV and the reference's output, one temperature at a time
option temp=0
dc vdiff -4m 4m 4m
let gm_ns = (i(vhold)[2] - i(vhold)[0]) / 8m * 1e9
let iref_na = i(vbias)[1] * 1e9
echo "iref_na = $&iref_na"
option temp=27
dc vdiff -4m 4m 4m
let gm_ns = (i(vhold)[2] - i(vhold)[0]) / 8m * 1e9
let iref_na = i(vbias)[1] * 1e9
echo "iref_na = $&iref_na"
option temp=70
dc vdiff -4m 4m 4m
let gm_ns = (i(vhold)[2] - i(vhold)[0]) / 8m * 1e9
let iref_na = i(vbias)[1] * 1e9
echo "iref_na = $&iref_na"

* spread against 27 C
let gm0_0c_ns = dc1.gm_ns
let gm0_27c_ns = dc2.gm_ns
let gm0_70c_ns = dc3.gm_ns
let cold_pct = 100 * abs(gm0_0c_ns / gm0_27c_ns - 1)
let hot_pct = 100 * abs(gm0_70c_ns / gm0_27c_ns - 1)
echo "gm0_0c_ns = $&gm0_0c_ns"
echo "gm0_27c_ns = $&gm0_27c_ns"
echo "gm0_70c_ns = $&gm0_70c_ns"
echo "cold_pct = $&cold_pct"
echo "hot_pct = $&hot_pct"
.endc
.end
