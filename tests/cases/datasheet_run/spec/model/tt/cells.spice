* The cells of bench model
* np_core, extracted by Magic
.subckt np_core a b
.ends
* np_gm, extracted by Magic
.subckt np_gm a b
.ends
* np_buf, extracted by Magic
.subckt np_buf a b
.ends
* np_iref
.subckt np_iref a b
.ends
* np_cap
.subckt np_cap a b
.ends
