v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {np_ls: level shifter onto VDD, track when DVDD is off} 0 -560 0 0 0.4 0.4 {}
T {cross-coupled, so no static current whatever DVDD sits below VDD; kit inverters on VDD leak
0.4 uA each at ff 70 C with their input 0.24 V below their supply} 0 -500 0 0 0.2 0.2 {}
T {inputs W 0.5u: over thirty times the 0.15u/0.5u loads, so the pair flips at 1.08 V of DVDD
against 1.32 V of VDD} 0 80 0 0 0.2 0.2 {}
T {MD1, MD2: weak, long pull-up gated by DVDD; it sets out high (track) while DVDD is off and
leaks well under a nanoamp with DVDD 0.24 V below VDD} 520 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=p5 lab=b}
C {lab_pin.sym} 180 0 0 0 {name=p6 lab=in_b}
C {lab_pin.sym} 220 30 0 1 {name=p7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=p9 lab=out}
C {lab_pin.sym} -20 -200 0 0 {name=p10 lab=b}
C {lab_pin.sym} 20 -230 0 1 {name=p11 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=p12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=p13 lab=b}
C {lab_pin.sym} 180 -200 0 0 {name=p14 lab=out}
C {lab_pin.sym} 220 -230 0 1 {name=p15 lab=VDD}
C {lab_pin.sym} 220 -200 0 1 {name=p16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MD1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=p17 lab=d1}
C {lab_pin.sym} 380 -300 0 0 {name=p18 lab=dvdd}
C {lab_pin.sym} 420 -330 0 1 {name=p19 lab=VDD}
C {lab_pin.sym} 420 -300 0 1 {name=p20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MD2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=p21 lab=out}
C {lab_pin.sym} 380 -200 0 0 {name=p22 lab=dvdd}
C {lab_pin.sym} 420 -230 0 1 {name=p23 lab=d1}
C {lab_pin.sym} 420 -200 0 1 {name=p24 lab=VDD}
C {ipin.sym} 700 -120 0 0 {name=p25 lab=in}
C {ipin.sym} 700 -90 0 0 {name=p26 lab=in_b}
C {ipin.sym} 700 -60 0 0 {name=p27 lab=dvdd}
C {opin.sym} 700 -30 0 0 {name=p28 lab=out}
C {iopin.sym} 700 0 0 0 {name=p29 lab=VDD}
C {iopin.sym} 700 30 0 0 {name=p30 lab=VSS}
