* The cells of bench step
* np_core, extracted by Magic
.subckt np_core a b
.ends
* sg13g2_inv_1, extracted by Magic
.subckt sg13g2_inv_1 a b
.ends
* np_cap
.subckt np_cap a b
.ends
* np_iref
.subckt np_iref a b
.ends
