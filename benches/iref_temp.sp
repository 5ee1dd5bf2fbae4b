reference current against temperature
* supply of the reference alone
vdd vdd 0 {vdd}
xref vdd 0 ibn_gm ibn_out ibn_hold np_iref

* consumer diodes
vgm ibn_gm dgm 0
xdgm dgm dgm 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vout ibn_out dout 0
xdout dout dout 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vhold ibn_hold dhold 0
xdhold dhold dhold 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1

* start the operating point from the reference's design state
.include iref_op.inc

.control
* one thread a run: CI runs a deck on each core
set num_threads=1
save i(vdd) i(vgm) i(vout) i(vhold)

* sweep the three temperatures
foreach t 0 27 70
  option temp=$t
  op
  let unit = i(vgm) * 1e9
  let core = -i(vdd) * 1e9 - (i(vgm) + i(vout) + i(vhold)) * 1e9
  let ratio = unit / ($t + 273.15) * 300.15
  echo "iref_{$t}c_na = $&unit"
  echo "core_{$t}c_na = $&core"
  echo "iref_over_t_{$t}c_na = $&ratio"
  set it_{$t} = "$&ratio"
end

* spread of I/T about its mean
let itlist = vector(3)
let itlist[0] = $it_0
let itlist[1] = $it_27
let itlist[2] = $it_70
let itmean = mean(itlist)
let spread = vecmax(abs(itlist / itmean - 1)) * 100
echo "iref_t_dev_pct = $&spread"
.endc
.end
