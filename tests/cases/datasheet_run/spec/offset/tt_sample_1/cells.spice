* The cells of bench offset
* np_core, extracted by Magic
.subckt np_core a b
.ends
* np_cap
.subckt np_cap a b
.ends
* np_iref
.subckt np_iref a b
.ends
