* The cells of bench ron
* np_tg, extracted by Magic
.subckt np_tg a b
.ends
* sg13g2_inv_1, extracted by Magic
.subckt sg13g2_inv_1 a b
.ends
