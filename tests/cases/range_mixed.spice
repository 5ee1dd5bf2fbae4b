* devices on both sides of the stated range
.subckt range_mixed a b c VSS VDD
XM1 a b c VSS sg13_lv_nmos w=0.15u l=10u ng=1 m=1
XM2 a b c VDD sg13_lv_pmos w=10u l=0.13u ng=1 m=1
XM3 a b c VSS sg13_lv_nmos w=0.2u l=80u ng=1 m=1
XM4 a b c VDD sg13_lv_pmos
+ w=12u l=1u ng=1 m=1
XM5 a b c VSS sg13_lv_nmos w=20u l=1u ng=4 m=1
XM6 a b c VSS sg13_lv_nmos w=1.4e-07 l=5e-07
XR1 a b rppd w=0.5u l=20u
.ends
