* a device whose width is not a number
XM1 a b c VSS sg13_lv_nmos w=one_micron l=1u ng=1 m=1
