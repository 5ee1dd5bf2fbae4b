* The cells of bench gm
* np_gm, extracted by Magic
.subckt np_gm a b
.ends
* np_iref
.subckt np_iref a b
.ends
