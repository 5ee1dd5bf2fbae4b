* a device with no length
XM1 a b c VSS sg13_lv_nmos w=1u ng=1 m=1
