* The cells of bench stab_hold
* np_hold, extracted by Magic
.subckt np_hold a b
.ends
* np_iref
.subckt np_iref a b
.ends
