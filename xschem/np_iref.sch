v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {np_iref: self-biased SCM current reference} 0 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -720 0 0 {name=p3 lab=ibn_gm}
C {opin.sym} -400 -680 0 0 {name=p4 lab=ibn_out}
C {opin.sym} -400 -640 0 0 {name=p5 lab=ibn_hold}
T {weak-inversion pair, K = 16
VDD - x = n UT ln 16
unit 2u/4u: deep weak inversion at 1.5 nA;
the outputs copy it} 0 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -600 0 0 {name=MP1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -630 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 120 -570 0 1 {name=l7 lab=g4}
C {lab_pin.sym} 80 -600 0 0 {name=l8 lab=g4}
C {lab_pin.sym} 120 -600 0 1 {name=l9 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MK1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l10 lab=x}
C {lab_pin.sym} 320 -570 0 1 {name=l11 lab=ng}
C {lab_pin.sym} 280 -600 0 0 {name=l12 lab=g4}
C {lab_pin.sym} 320 -600 0 1 {name=l13 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MK2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l14 lab=x}
C {lab_pin.sym} 420 -570 0 1 {name=l15 lab=ng}
C {lab_pin.sym} 380 -600 0 0 {name=l16 lab=g4}
C {lab_pin.sym} 420 -600 0 1 {name=l17 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=MK3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=l18 lab=x}
C {lab_pin.sym} 520 -570 0 1 {name=l19 lab=ng}
C {lab_pin.sym} 480 -600 0 0 {name=l20 lab=g4}
C {lab_pin.sym} 520 -600 0 1 {name=l21 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MK4 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l22 lab=x}
C {lab_pin.sym} 620 -570 0 1 {name=l23 lab=ng}
C {lab_pin.sym} 580 -600 0 0 {name=l24 lab=g4}
C {lab_pin.sym} 620 -600 0 1 {name=l25 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=MK5 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l26 lab=x}
C {lab_pin.sym} 720 -570 0 1 {name=l27 lab=ng}
C {lab_pin.sym} 680 -600 0 0 {name=l28 lab=g4}
C {lab_pin.sym} 720 -600 0 1 {name=l29 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MK6 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l30 lab=x}
C {lab_pin.sym} 820 -570 0 1 {name=l31 lab=ng}
C {lab_pin.sym} 780 -600 0 0 {name=l32 lab=g4}
C {lab_pin.sym} 820 -600 0 1 {name=l33 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=MK7 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 1 {name=l34 lab=x}
C {lab_pin.sym} 920 -570 0 1 {name=l35 lab=ng}
C {lab_pin.sym} 880 -600 0 0 {name=l36 lab=g4}
C {lab_pin.sym} 920 -600 0 1 {name=l37 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=MK8 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l38 lab=x}
C {lab_pin.sym} 1020 -570 0 1 {name=l39 lab=ng}
C {lab_pin.sym} 980 -600 0 0 {name=l40 lab=g4}
C {lab_pin.sym} 1020 -600 0 1 {name=l41 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=MK9 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 1 {name=l42 lab=x}
C {lab_pin.sym} 1120 -570 0 1 {name=l43 lab=ng}
C {lab_pin.sym} 1080 -600 0 0 {name=l44 lab=g4}
C {lab_pin.sym} 1120 -600 0 1 {name=l45 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MK10 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l46 lab=x}
C {lab_pin.sym} 1220 -570 0 1 {name=l47 lab=ng}
C {lab_pin.sym} 1180 -600 0 0 {name=l48 lab=g4}
C {lab_pin.sym} 1220 -600 0 1 {name=l49 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -600 0 0 {name=MK11 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 1 {name=l50 lab=x}
C {lab_pin.sym} 1320 -570 0 1 {name=l51 lab=ng}
C {lab_pin.sym} 1280 -600 0 0 {name=l52 lab=g4}
C {lab_pin.sym} 1320 -600 0 1 {name=l53 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=MK12 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l54 lab=x}
C {lab_pin.sym} 1420 -570 0 1 {name=l55 lab=ng}
C {lab_pin.sym} 1380 -600 0 0 {name=l56 lab=g4}
C {lab_pin.sym} 1420 -600 0 1 {name=l57 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MK13 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l58 lab=x}
C {lab_pin.sym} 1520 -570 0 1 {name=l59 lab=ng}
C {lab_pin.sym} 1480 -600 0 0 {name=l60 lab=g4}
C {lab_pin.sym} 1520 -600 0 1 {name=l61 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=MK14 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 1 {name=l62 lab=x}
C {lab_pin.sym} 1620 -570 0 1 {name=l63 lab=ng}
C {lab_pin.sym} 1580 -600 0 0 {name=l64 lab=g4}
C {lab_pin.sym} 1620 -600 0 1 {name=l65 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -600 0 0 {name=MK15 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 1 {name=l66 lab=x}
C {lab_pin.sym} 1720 -570 0 1 {name=l67 lab=ng}
C {lab_pin.sym} 1680 -600 0 0 {name=l68 lab=g4}
C {lab_pin.sym} 1720 -600 0 1 {name=l69 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=MK16 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 1 {name=l70 lab=x}
C {lab_pin.sym} 1820 -570 0 1 {name=l71 lab=ng}
C {lab_pin.sym} 1780 -600 0 0 {name=l72 lab=g4}
C {lab_pin.sym} 1820 -600 0 1 {name=l73 lab=VDD}
T {self-cascode in place of the resistor, 0.15u/9u units:
bottom 12 in series (VDD to x), top 24 in series (x to gs).
rho = 1 + 2 S_top/S_bottom = 2 puts the bottom at i_f ~ 34,
which makes I track the PMOS specific current (near PTAT).
Trim: I scales with the unit W/L} 2000 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -600 0 0 {name=MSB_1 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 2120 -570 0 1 {name=l75 lab=sb_1}
C {lab_pin.sym} 2080 -600 0 0 {name=l76 lab=gs}
C {lab_pin.sym} 2120 -600 0 1 {name=l77 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -520 0 0 {name=MSB_2 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -550 0 1 {name=l78 lab=sb_1}
C {lab_pin.sym} 2120 -490 0 1 {name=l79 lab=sb_2}
C {lab_pin.sym} 2080 -520 0 0 {name=l80 lab=gs}
C {lab_pin.sym} 2120 -520 0 1 {name=l81 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -440 0 0 {name=MSB_3 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -470 0 1 {name=l82 lab=sb_2}
C {lab_pin.sym} 2120 -410 0 1 {name=l83 lab=sb_3}
C {lab_pin.sym} 2080 -440 0 0 {name=l84 lab=gs}
C {lab_pin.sym} 2120 -440 0 1 {name=l85 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -360 0 0 {name=MSB_4 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -390 0 1 {name=l86 lab=sb_3}
C {lab_pin.sym} 2120 -330 0 1 {name=l87 lab=sb_4}
C {lab_pin.sym} 2080 -360 0 0 {name=l88 lab=gs}
C {lab_pin.sym} 2120 -360 0 1 {name=l89 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -280 0 0 {name=MSB_5 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -310 0 1 {name=l90 lab=sb_4}
C {lab_pin.sym} 2120 -250 0 1 {name=l91 lab=sb_5}
C {lab_pin.sym} 2080 -280 0 0 {name=l92 lab=gs}
C {lab_pin.sym} 2120 -280 0 1 {name=l93 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MSB_6 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l94 lab=sb_5}
C {lab_pin.sym} 2120 -170 0 1 {name=l95 lab=sb_6}
C {lab_pin.sym} 2080 -200 0 0 {name=l96 lab=gs}
C {lab_pin.sym} 2120 -200 0 1 {name=l97 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -120 0 0 {name=MSB_7 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -150 0 1 {name=l98 lab=sb_6}
C {lab_pin.sym} 2120 -90 0 1 {name=l99 lab=sb_7}
C {lab_pin.sym} 2080 -120 0 0 {name=l100 lab=gs}
C {lab_pin.sym} 2120 -120 0 1 {name=l101 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -40 0 0 {name=MSB_8 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -70 0 1 {name=l102 lab=sb_7}
C {lab_pin.sym} 2120 -10 0 1 {name=l103 lab=sb_8}
C {lab_pin.sym} 2080 -40 0 0 {name=l104 lab=gs}
C {lab_pin.sym} 2120 -40 0 1 {name=l105 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 40 0 0 {name=MSB_9 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 10 0 1 {name=l106 lab=sb_8}
C {lab_pin.sym} 2120 70 0 1 {name=l107 lab=sb_9}
C {lab_pin.sym} 2080 40 0 0 {name=l108 lab=gs}
C {lab_pin.sym} 2120 40 0 1 {name=l109 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 120 0 0 {name=MSB_10 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 90 0 1 {name=l110 lab=sb_9}
C {lab_pin.sym} 2120 150 0 1 {name=l111 lab=sb_10}
C {lab_pin.sym} 2080 120 0 0 {name=l112 lab=gs}
C {lab_pin.sym} 2120 120 0 1 {name=l113 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MSB_11 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l114 lab=sb_10}
C {lab_pin.sym} 2120 230 0 1 {name=l115 lab=sb_11}
C {lab_pin.sym} 2080 200 0 0 {name=l116 lab=gs}
C {lab_pin.sym} 2120 200 0 1 {name=l117 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 280 0 0 {name=MSB_12 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 250 0 1 {name=l118 lab=sb_11}
C {lab_pin.sym} 2120 310 0 1 {name=l119 lab=x}
C {lab_pin.sym} 2080 280 0 0 {name=l120 lab=gs}
C {lab_pin.sym} 2120 280 0 1 {name=l121 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -600 0 0 {name=MST_1 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -630 0 1 {name=l122 lab=x}
C {lab_pin.sym} 2320 -570 0 1 {name=l123 lab=st_1}
C {lab_pin.sym} 2280 -600 0 0 {name=l124 lab=gs}
C {lab_pin.sym} 2320 -600 0 1 {name=l125 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -520 0 0 {name=MST_2 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -550 0 1 {name=l126 lab=st_1}
C {lab_pin.sym} 2320 -490 0 1 {name=l127 lab=st_2}
C {lab_pin.sym} 2280 -520 0 0 {name=l128 lab=gs}
C {lab_pin.sym} 2320 -520 0 1 {name=l129 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -440 0 0 {name=MST_3 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -470 0 1 {name=l130 lab=st_2}
C {lab_pin.sym} 2320 -410 0 1 {name=l131 lab=st_3}
C {lab_pin.sym} 2280 -440 0 0 {name=l132 lab=gs}
C {lab_pin.sym} 2320 -440 0 1 {name=l133 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -360 0 0 {name=MST_4 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -390 0 1 {name=l134 lab=st_3}
C {lab_pin.sym} 2320 -330 0 1 {name=l135 lab=st_4}
C {lab_pin.sym} 2280 -360 0 0 {name=l136 lab=gs}
C {lab_pin.sym} 2320 -360 0 1 {name=l137 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -280 0 0 {name=MST_5 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -310 0 1 {name=l138 lab=st_4}
C {lab_pin.sym} 2320 -250 0 1 {name=l139 lab=st_5}
C {lab_pin.sym} 2280 -280 0 0 {name=l140 lab=gs}
C {lab_pin.sym} 2320 -280 0 1 {name=l141 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -200 0 0 {name=MST_6 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 1 {name=l142 lab=st_5}
C {lab_pin.sym} 2320 -170 0 1 {name=l143 lab=st_6}
C {lab_pin.sym} 2280 -200 0 0 {name=l144 lab=gs}
C {lab_pin.sym} 2320 -200 0 1 {name=l145 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -120 0 0 {name=MST_7 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -150 0 1 {name=l146 lab=st_6}
C {lab_pin.sym} 2320 -90 0 1 {name=l147 lab=st_7}
C {lab_pin.sym} 2280 -120 0 0 {name=l148 lab=gs}
C {lab_pin.sym} 2320 -120 0 1 {name=l149 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -40 0 0 {name=MST_8 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -70 0 1 {name=l150 lab=st_7}
C {lab_pin.sym} 2320 -10 0 1 {name=l151 lab=st_8}
C {lab_pin.sym} 2280 -40 0 0 {name=l152 lab=gs}
C {lab_pin.sym} 2320 -40 0 1 {name=l153 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 40 0 0 {name=MST_9 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 10 0 1 {name=l154 lab=st_8}
C {lab_pin.sym} 2320 70 0 1 {name=l155 lab=st_9}
C {lab_pin.sym} 2280 40 0 0 {name=l156 lab=gs}
C {lab_pin.sym} 2320 40 0 1 {name=l157 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 120 0 0 {name=MST_10 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 90 0 1 {name=l158 lab=st_9}
C {lab_pin.sym} 2320 150 0 1 {name=l159 lab=st_10}
C {lab_pin.sym} 2280 120 0 0 {name=l160 lab=gs}
C {lab_pin.sym} 2320 120 0 1 {name=l161 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=MST_11 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l162 lab=st_10}
C {lab_pin.sym} 2320 230 0 1 {name=l163 lab=st_11}
C {lab_pin.sym} 2280 200 0 0 {name=l164 lab=gs}
C {lab_pin.sym} 2320 200 0 1 {name=l165 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 280 0 0 {name=MST_12 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 250 0 1 {name=l166 lab=st_11}
C {lab_pin.sym} 2320 310 0 1 {name=l167 lab=st_12}
C {lab_pin.sym} 2280 280 0 0 {name=l168 lab=gs}
C {lab_pin.sym} 2320 280 0 1 {name=l169 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 360 0 0 {name=MST_13 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 330 0 1 {name=l170 lab=st_12}
C {lab_pin.sym} 2320 390 0 1 {name=l171 lab=st_13}
C {lab_pin.sym} 2280 360 0 0 {name=l172 lab=gs}
C {lab_pin.sym} 2320 360 0 1 {name=l173 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 440 0 0 {name=MST_14 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 410 0 1 {name=l174 lab=st_13}
C {lab_pin.sym} 2320 470 0 1 {name=l175 lab=st_14}
C {lab_pin.sym} 2280 440 0 0 {name=l176 lab=gs}
C {lab_pin.sym} 2320 440 0 1 {name=l177 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 520 0 0 {name=MST_15 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 490 0 1 {name=l178 lab=st_14}
C {lab_pin.sym} 2320 550 0 1 {name=l179 lab=st_15}
C {lab_pin.sym} 2280 520 0 0 {name=l180 lab=gs}
C {lab_pin.sym} 2320 520 0 1 {name=l181 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 600 0 0 {name=MST_16 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l182 lab=st_15}
C {lab_pin.sym} 2320 630 0 1 {name=l183 lab=st_16}
C {lab_pin.sym} 2280 600 0 0 {name=l184 lab=gs}
C {lab_pin.sym} 2320 600 0 1 {name=l185 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 680 0 0 {name=MST_17 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 650 0 1 {name=l186 lab=st_16}
C {lab_pin.sym} 2320 710 0 1 {name=l187 lab=st_17}
C {lab_pin.sym} 2280 680 0 0 {name=l188 lab=gs}
C {lab_pin.sym} 2320 680 0 1 {name=l189 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 760 0 0 {name=MST_18 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 730 0 1 {name=l190 lab=st_17}
C {lab_pin.sym} 2320 790 0 1 {name=l191 lab=st_18}
C {lab_pin.sym} 2280 760 0 0 {name=l192 lab=gs}
C {lab_pin.sym} 2320 760 0 1 {name=l193 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 840 0 0 {name=MST_19 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 810 0 1 {name=l194 lab=st_18}
C {lab_pin.sym} 2320 870 0 1 {name=l195 lab=st_19}
C {lab_pin.sym} 2280 840 0 0 {name=l196 lab=gs}
C {lab_pin.sym} 2320 840 0 1 {name=l197 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 920 0 0 {name=MST_20 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 890 0 1 {name=l198 lab=st_19}
C {lab_pin.sym} 2320 950 0 1 {name=l199 lab=st_20}
C {lab_pin.sym} 2280 920 0 0 {name=l200 lab=gs}
C {lab_pin.sym} 2320 920 0 1 {name=l201 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1000 0 0 {name=MST_21 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 970 0 1 {name=l202 lab=st_20}
C {lab_pin.sym} 2320 1030 0 1 {name=l203 lab=st_21}
C {lab_pin.sym} 2280 1000 0 0 {name=l204 lab=gs}
C {lab_pin.sym} 2320 1000 0 1 {name=l205 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1080 0 0 {name=MST_22 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1050 0 1 {name=l206 lab=st_21}
C {lab_pin.sym} 2320 1110 0 1 {name=l207 lab=st_22}
C {lab_pin.sym} 2280 1080 0 0 {name=l208 lab=gs}
C {lab_pin.sym} 2320 1080 0 1 {name=l209 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1160 0 0 {name=MST_23 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1130 0 1 {name=l210 lab=st_22}
C {lab_pin.sym} 2320 1190 0 1 {name=l211 lab=st_23}
C {lab_pin.sym} 2280 1160 0 0 {name=l212 lab=gs}
C {lab_pin.sym} 2320 1160 0 1 {name=l213 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1240 0 0 {name=MST_24 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1210 0 1 {name=l214 lab=st_23}
C {lab_pin.sym} 2320 1270 0 1 {name=l215 lab=gs}
C {lab_pin.sym} 2280 1240 0 0 {name=l216 lab=gs}
C {lab_pin.sym} 2320 1240 0 1 {name=l217 lab=VDD}
T {NMOS mirror, each leg a self-cascode: the kit's lv NMOS
loses about 40% of its current per volt of drain swing at
nA levels, so the narrow, long bottoms (0.15u/10u, 10 in series)
see the same small drain voltage in all three legs; cascodes 0.3u/4u} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MLAT l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l218 lab=g4}
C {lab_pin.sym} 120 230 0 1 {name=l219 lab=leg_a}
C {lab_pin.sym} 80 200 0 0 {name=l220 lab=ng}
C {lab_pin.sym} 120 200 0 1 {name=l221 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=MLAB_1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l222 lab=leg_a}
C {lab_pin.sym} 120 350 0 1 {name=l223 lab=lab_1}
C {lab_pin.sym} 80 320 0 0 {name=l224 lab=ng}
C {lab_pin.sym} 120 320 0 1 {name=l225 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MLAB_2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l226 lab=lab_1}
C {lab_pin.sym} 120 430 0 1 {name=l227 lab=lab_2}
C {lab_pin.sym} 80 400 0 0 {name=l228 lab=ng}
C {lab_pin.sym} 120 400 0 1 {name=l229 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=MLAB_3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l230 lab=lab_2}
C {lab_pin.sym} 120 510 0 1 {name=l231 lab=lab_3}
C {lab_pin.sym} 80 480 0 0 {name=l232 lab=ng}
C {lab_pin.sym} 120 480 0 1 {name=l233 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 560 0 0 {name=MLAB_4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 530 0 1 {name=l234 lab=lab_3}
C {lab_pin.sym} 120 590 0 1 {name=l235 lab=lab_4}
C {lab_pin.sym} 80 560 0 0 {name=l236 lab=ng}
C {lab_pin.sym} 120 560 0 1 {name=l237 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 640 0 0 {name=MLAB_5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l238 lab=lab_4}
C {lab_pin.sym} 120 670 0 1 {name=l239 lab=lab_5}
C {lab_pin.sym} 80 640 0 0 {name=l240 lab=ng}
C {lab_pin.sym} 120 640 0 1 {name=l241 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 720 0 0 {name=MLAB_6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 690 0 1 {name=l242 lab=lab_5}
C {lab_pin.sym} 120 750 0 1 {name=l243 lab=lab_6}
C {lab_pin.sym} 80 720 0 0 {name=l244 lab=ng}
C {lab_pin.sym} 120 720 0 1 {name=l245 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=MLAB_7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l246 lab=lab_6}
C {lab_pin.sym} 120 830 0 1 {name=l247 lab=lab_7}
C {lab_pin.sym} 80 800 0 0 {name=l248 lab=ng}
C {lab_pin.sym} 120 800 0 1 {name=l249 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 880 0 0 {name=MLAB_8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 850 0 1 {name=l250 lab=lab_7}
C {lab_pin.sym} 120 910 0 1 {name=l251 lab=lab_8}
C {lab_pin.sym} 80 880 0 0 {name=l252 lab=ng}
C {lab_pin.sym} 120 880 0 1 {name=l253 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 960 0 0 {name=MLAB_9 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 930 0 1 {name=l254 lab=lab_8}
C {lab_pin.sym} 120 990 0 1 {name=l255 lab=lab_9}
C {lab_pin.sym} 80 960 0 0 {name=l256 lab=ng}
C {lab_pin.sym} 120 960 0 1 {name=l257 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1040 0 0 {name=MLAB_10 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1010 0 1 {name=l258 lab=lab_9}
C {lab_pin.sym} 120 1070 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 80 1040 0 0 {name=l260 lab=ng}
C {lab_pin.sym} 120 1040 0 1 {name=l261 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MLBT l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l262 lab=ng}
C {lab_pin.sym} 320 230 0 1 {name=l263 lab=nb}
C {lab_pin.sym} 280 200 0 0 {name=l264 lab=ng}
C {lab_pin.sym} 320 200 0 1 {name=l265 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=MLBB_1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l266 lab=nb}
C {lab_pin.sym} 320 350 0 1 {name=l267 lab=lbb_1}
C {lab_pin.sym} 280 320 0 0 {name=l268 lab=ng}
C {lab_pin.sym} 320 320 0 1 {name=l269 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MLBB_2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l270 lab=lbb_1}
C {lab_pin.sym} 320 430 0 1 {name=l271 lab=lbb_2}
C {lab_pin.sym} 280 400 0 0 {name=l272 lab=ng}
C {lab_pin.sym} 320 400 0 1 {name=l273 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=MLBB_3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l274 lab=lbb_2}
C {lab_pin.sym} 320 510 0 1 {name=l275 lab=lbb_3}
C {lab_pin.sym} 280 480 0 0 {name=l276 lab=ng}
C {lab_pin.sym} 320 480 0 1 {name=l277 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 560 0 0 {name=MLBB_4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l278 lab=lbb_3}
C {lab_pin.sym} 320 590 0 1 {name=l279 lab=lbb_4}
C {lab_pin.sym} 280 560 0 0 {name=l280 lab=ng}
C {lab_pin.sym} 320 560 0 1 {name=l281 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=MLBB_5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 610 0 1 {name=l282 lab=lbb_4}
C {lab_pin.sym} 320 670 0 1 {name=l283 lab=lbb_5}
C {lab_pin.sym} 280 640 0 0 {name=l284 lab=ng}
C {lab_pin.sym} 320 640 0 1 {name=l285 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=MLBB_6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l286 lab=lbb_5}
C {lab_pin.sym} 320 750 0 1 {name=l287 lab=lbb_6}
C {lab_pin.sym} 280 720 0 0 {name=l288 lab=ng}
C {lab_pin.sym} 320 720 0 1 {name=l289 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MLBB_7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l290 lab=lbb_6}
C {lab_pin.sym} 320 830 0 1 {name=l291 lab=lbb_7}
C {lab_pin.sym} 280 800 0 0 {name=l292 lab=ng}
C {lab_pin.sym} 320 800 0 1 {name=l293 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 880 0 0 {name=MLBB_8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 850 0 1 {name=l294 lab=lbb_7}
C {lab_pin.sym} 320 910 0 1 {name=l295 lab=lbb_8}
C {lab_pin.sym} 280 880 0 0 {name=l296 lab=ng}
C {lab_pin.sym} 320 880 0 1 {name=l297 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 960 0 0 {name=MLBB_9 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l298 lab=lbb_8}
C {lab_pin.sym} 320 990 0 1 {name=l299 lab=lbb_9}
C {lab_pin.sym} 280 960 0 0 {name=l300 lab=ng}
C {lab_pin.sym} 320 960 0 1 {name=l301 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1040 0 0 {name=MLBB_10 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l302 lab=lbb_9}
C {lab_pin.sym} 320 1070 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 280 1040 0 0 {name=l304 lab=ng}
C {lab_pin.sym} 320 1040 0 1 {name=l305 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MLCT l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l306 lab=gs}
C {lab_pin.sym} 520 230 0 1 {name=l307 lab=leg_c}
C {lab_pin.sym} 480 200 0 0 {name=l308 lab=ng}
C {lab_pin.sym} 520 200 0 1 {name=l309 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 320 0 0 {name=MLCB_1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l310 lab=leg_c}
C {lab_pin.sym} 520 350 0 1 {name=l311 lab=lcb_1}
C {lab_pin.sym} 480 320 0 0 {name=l312 lab=ng}
C {lab_pin.sym} 520 320 0 1 {name=l313 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MLCB_2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l314 lab=lcb_1}
C {lab_pin.sym} 520 430 0 1 {name=l315 lab=lcb_2}
C {lab_pin.sym} 480 400 0 0 {name=l316 lab=ng}
C {lab_pin.sym} 520 400 0 1 {name=l317 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 480 0 0 {name=MLCB_3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l318 lab=lcb_2}
C {lab_pin.sym} 520 510 0 1 {name=l319 lab=lcb_3}
C {lab_pin.sym} 480 480 0 0 {name=l320 lab=ng}
C {lab_pin.sym} 520 480 0 1 {name=l321 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 560 0 0 {name=MLCB_4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 530 0 1 {name=l322 lab=lcb_3}
C {lab_pin.sym} 520 590 0 1 {name=l323 lab=lcb_4}
C {lab_pin.sym} 480 560 0 0 {name=l324 lab=ng}
C {lab_pin.sym} 520 560 0 1 {name=l325 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 640 0 0 {name=MLCB_5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 610 0 1 {name=l326 lab=lcb_4}
C {lab_pin.sym} 520 670 0 1 {name=l327 lab=lcb_5}
C {lab_pin.sym} 480 640 0 0 {name=l328 lab=ng}
C {lab_pin.sym} 520 640 0 1 {name=l329 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 720 0 0 {name=MLCB_6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 690 0 1 {name=l330 lab=lcb_5}
C {lab_pin.sym} 520 750 0 1 {name=l331 lab=lcb_6}
C {lab_pin.sym} 480 720 0 0 {name=l332 lab=ng}
C {lab_pin.sym} 520 720 0 1 {name=l333 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MLCB_7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l334 lab=lcb_6}
C {lab_pin.sym} 520 830 0 1 {name=l335 lab=lcb_7}
C {lab_pin.sym} 480 800 0 0 {name=l336 lab=ng}
C {lab_pin.sym} 520 800 0 1 {name=l337 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 880 0 0 {name=MLCB_8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 850 0 1 {name=l338 lab=lcb_7}
C {lab_pin.sym} 520 910 0 1 {name=l339 lab=lcb_8}
C {lab_pin.sym} 480 880 0 0 {name=l340 lab=ng}
C {lab_pin.sym} 520 880 0 1 {name=l341 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 960 0 0 {name=MLCB_9 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 930 0 1 {name=l342 lab=lcb_8}
C {lab_pin.sym} 520 990 0 1 {name=l343 lab=lcb_9}
C {lab_pin.sym} 480 960 0 0 {name=l344 lab=ng}
C {lab_pin.sym} 520 960 0 1 {name=l345 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1040 0 0 {name=MLCB_10 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1010 0 1 {name=l346 lab=lcb_9}
C {lab_pin.sym} 520 1070 0 1 {name=l347 lab=VSS}
C {lab_pin.sym} 480 1040 0 0 {name=l348 lab=ng}
C {lab_pin.sym} 520 1040 0 1 {name=l349 lab=VSS}
T {outputs: one unit each, into the consumer's own NMOS diode} 900 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MOG l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l350 lab=VDD}
C {lab_pin.sym} 1020 230 0 1 {name=l351 lab=ibn_gm}
C {lab_pin.sym} 980 200 0 0 {name=l352 lab=g4}
C {lab_pin.sym} 1020 200 0 1 {name=l353 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MOO l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l354 lab=VDD}
C {lab_pin.sym} 1220 230 0 1 {name=l355 lab=ibn_out}
C {lab_pin.sym} 1180 200 0 0 {name=l356 lab=g4}
C {lab_pin.sym} 1220 200 0 1 {name=l357 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MOH l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l358 lab=VDD}
C {lab_pin.sym} 1420 230 0 1 {name=l359 lab=ibn_hold}
C {lab_pin.sym} 1380 200 0 0 {name=l360 lab=g4}
C {lab_pin.sym} 1420 200 0 1 {name=l361 lab=VDD}
T {start-up: a sense copy against a leaking NMOS whose source is ng.
Off (ng = 0): the leak pulls sense low and the injector feeds ng.
Running: ng near 0.2 V cuts the leak below 1 pA at typical, so sense
sits at VDD. No capacitor, so it re-arms after any supply dip} 1800 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 200 0 0 {name=MSENSE l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l362 lab=VDD}
C {lab_pin.sym} 1920 230 0 1 {name=l363 lab=sense}
C {lab_pin.sym} 1880 200 0 0 {name=l364 lab=g4}
C {lab_pin.sym} 1920 200 0 1 {name=l365 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=MLEAK l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l366 lab=sense}
C {lab_pin.sym} 1920 430 0 1 {name=l367 lab=ng}
C {lab_pin.sym} 1880 400 0 0 {name=l368 lab=VSS}
C {lab_pin.sym} 1920 400 0 1 {name=l369 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MINJ l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l370 lab=VDD}
C {lab_pin.sym} 2220 230 0 1 {name=l371 lab=ng}
C {lab_pin.sym} 2180 200 0 0 {name=l372 lab=sense}
C {lab_pin.sym} 2220 200 0 1 {name=l373 lab=VDD}
