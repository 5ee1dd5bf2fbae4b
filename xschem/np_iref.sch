v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {np_iref: self-biased SCM current reference} 0 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -860 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -820 0 0 {name=p3 lab=ibn_gm}
C {opin.sym} -400 -780 0 0 {name=p4 lab=ibn_out}
C {opin.sym} -400 -740 0 0 {name=p5 lab=ibn_hold}
T {weak-inversion pair, K = 128 in 4u/4u units
diode: 16 in series (W/L 1/16, 256 um2 of gate: 0.14 mV of offset)
K side: 8 in parallel (W/L 8), body on x, so VDD - x = n UT ln 128.
ln 128 and the body factor n raise it from 73 to 154 mV at typical,
which cuts the current's pull per mV of pair or leg error
from 2.5 to 1.4%} 0 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -600 0 0 {name=MP1_1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -630 0 1 {name=l1001 lab=VDD}
C {lab_pin.sym} 120 -570 0 1 {name=l1002 lab=p1_1}
C {lab_pin.sym} 80 -600 0 0 {name=l1003 lab=g4}
C {lab_pin.sym} 120 -600 0 1 {name=l1004 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -520 0 0 {name=MP1_2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -550 0 1 {name=l1005 lab=p1_1}
C {lab_pin.sym} 120 -490 0 1 {name=l1006 lab=p1_2}
C {lab_pin.sym} 80 -520 0 0 {name=l1007 lab=g4}
C {lab_pin.sym} 120 -520 0 1 {name=l1008 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -440 0 0 {name=MP1_3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -470 0 1 {name=l1009 lab=p1_2}
C {lab_pin.sym} 120 -410 0 1 {name=l1010 lab=p1_3}
C {lab_pin.sym} 80 -440 0 0 {name=l1011 lab=g4}
C {lab_pin.sym} 120 -440 0 1 {name=l1012 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -360 0 0 {name=MP1_4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -390 0 1 {name=l1013 lab=p1_3}
C {lab_pin.sym} 120 -330 0 1 {name=l1014 lab=p1_4}
C {lab_pin.sym} 80 -360 0 0 {name=l1015 lab=g4}
C {lab_pin.sym} 120 -360 0 1 {name=l1016 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -280 0 0 {name=MP1_5 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -310 0 1 {name=l1017 lab=p1_4}
C {lab_pin.sym} 120 -250 0 1 {name=l1018 lab=p1_5}
C {lab_pin.sym} 80 -280 0 0 {name=l1019 lab=g4}
C {lab_pin.sym} 120 -280 0 1 {name=l1020 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MP1_6 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l1021 lab=p1_5}
C {lab_pin.sym} 120 -170 0 1 {name=l1022 lab=p1_6}
C {lab_pin.sym} 80 -200 0 0 {name=l1023 lab=g4}
C {lab_pin.sym} 120 -200 0 1 {name=l1024 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MP1_7 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -150 0 1 {name=l1025 lab=p1_6}
C {lab_pin.sym} 120 -90 0 1 {name=l1026 lab=p1_7}
C {lab_pin.sym} 80 -120 0 0 {name=l1027 lab=g4}
C {lab_pin.sym} 120 -120 0 1 {name=l1028 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -40 0 0 {name=MP1_8 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l1029 lab=p1_7}
C {lab_pin.sym} 120 -10 0 1 {name=l1030 lab=p1_8}
C {lab_pin.sym} 80 -40 0 0 {name=l1031 lab=g4}
C {lab_pin.sym} 120 -40 0 1 {name=l1032 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 40 0 0 {name=MP1_9 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l1033 lab=p1_8}
C {lab_pin.sym} 120 70 0 1 {name=l1034 lab=p1_9}
C {lab_pin.sym} 80 40 0 0 {name=l1035 lab=g4}
C {lab_pin.sym} 120 40 0 1 {name=l1036 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 120 0 0 {name=MP1_10 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 90 0 1 {name=l1037 lab=p1_9}
C {lab_pin.sym} 120 150 0 1 {name=l1038 lab=p1_10}
C {lab_pin.sym} 80 120 0 0 {name=l1039 lab=g4}
C {lab_pin.sym} 120 120 0 1 {name=l1040 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MP1_11 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l1041 lab=p1_10}
C {lab_pin.sym} 120 230 0 1 {name=l1042 lab=p1_11}
C {lab_pin.sym} 80 200 0 0 {name=l1043 lab=g4}
C {lab_pin.sym} 120 200 0 1 {name=l1044 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 280 0 0 {name=MP1_12 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 250 0 1 {name=l1045 lab=p1_11}
C {lab_pin.sym} 120 310 0 1 {name=l1046 lab=p1_12}
C {lab_pin.sym} 80 280 0 0 {name=l1047 lab=g4}
C {lab_pin.sym} 120 280 0 1 {name=l1048 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 360 0 0 {name=MP1_13 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 1 {name=l1049 lab=p1_12}
C {lab_pin.sym} 120 390 0 1 {name=l1050 lab=p1_13}
C {lab_pin.sym} 80 360 0 0 {name=l1051 lab=g4}
C {lab_pin.sym} 120 360 0 1 {name=l1052 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 440 0 0 {name=MP1_14 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l1053 lab=p1_13}
C {lab_pin.sym} 120 470 0 1 {name=l1054 lab=p1_14}
C {lab_pin.sym} 80 440 0 0 {name=l1055 lab=g4}
C {lab_pin.sym} 120 440 0 1 {name=l1056 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 520 0 0 {name=MP1_15 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 490 0 1 {name=l1057 lab=p1_14}
C {lab_pin.sym} 120 550 0 1 {name=l1058 lab=p1_15}
C {lab_pin.sym} 80 520 0 0 {name=l1059 lab=g4}
C {lab_pin.sym} 120 520 0 1 {name=l1060 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=MP1_16 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l1061 lab=p1_15}
C {lab_pin.sym} 120 630 0 1 {name=l1062 lab=g4}
C {lab_pin.sym} 80 600 0 0 {name=l1063 lab=g4}
C {lab_pin.sym} 120 600 0 1 {name=l1064 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MK1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l1065 lab=x}
C {lab_pin.sym} 320 -570 0 1 {name=l1066 lab=ng}
C {lab_pin.sym} 280 -600 0 0 {name=l1067 lab=g4}
C {lab_pin.sym} 320 -600 0 1 {name=l1068 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MK2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l1069 lab=x}
C {lab_pin.sym} 420 -570 0 1 {name=l1070 lab=ng}
C {lab_pin.sym} 380 -600 0 0 {name=l1071 lab=g4}
C {lab_pin.sym} 420 -600 0 1 {name=l1072 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=MK3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=l1073 lab=x}
C {lab_pin.sym} 520 -570 0 1 {name=l1074 lab=ng}
C {lab_pin.sym} 480 -600 0 0 {name=l1075 lab=g4}
C {lab_pin.sym} 520 -600 0 1 {name=l1076 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MK4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l1077 lab=x}
C {lab_pin.sym} 620 -570 0 1 {name=l1078 lab=ng}
C {lab_pin.sym} 580 -600 0 0 {name=l1079 lab=g4}
C {lab_pin.sym} 620 -600 0 1 {name=l1080 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=MK5 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l1081 lab=x}
C {lab_pin.sym} 720 -570 0 1 {name=l1082 lab=ng}
C {lab_pin.sym} 680 -600 0 0 {name=l1083 lab=g4}
C {lab_pin.sym} 720 -600 0 1 {name=l1084 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MK6 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l1085 lab=x}
C {lab_pin.sym} 820 -570 0 1 {name=l1086 lab=ng}
C {lab_pin.sym} 780 -600 0 0 {name=l1087 lab=g4}
C {lab_pin.sym} 820 -600 0 1 {name=l1088 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=MK7 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 1 {name=l1089 lab=x}
C {lab_pin.sym} 920 -570 0 1 {name=l1090 lab=ng}
C {lab_pin.sym} 880 -600 0 0 {name=l1091 lab=g4}
C {lab_pin.sym} 920 -600 0 1 {name=l1092 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=MK8 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l1093 lab=x}
C {lab_pin.sym} 1020 -570 0 1 {name=l1094 lab=ng}
C {lab_pin.sym} 980 -600 0 0 {name=l1095 lab=g4}
C {lab_pin.sym} 1020 -600 0 1 {name=l1096 lab=x}
T {outputs: each 8 units from x, a copy of the K side;
copying the 8-unit side in place of the diode keeps the diode's
offset and the a-to-b leg error out of the outputs. Own well on x} 300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=MOG1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l1097 lab=x}
C {lab_pin.sym} 320 -220 0 1 {name=l1098 lab=ibn_gm}
C {lab_pin.sym} 280 -250 0 0 {name=l1099 lab=g4}
C {lab_pin.sym} 320 -250 0 1 {name=l1100 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=MOG2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l1101 lab=x}
C {lab_pin.sym} 420 -220 0 1 {name=l1102 lab=ibn_gm}
C {lab_pin.sym} 380 -250 0 0 {name=l1103 lab=g4}
C {lab_pin.sym} 420 -250 0 1 {name=l1104 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -250 0 0 {name=MOG3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -280 0 1 {name=l1105 lab=x}
C {lab_pin.sym} 520 -220 0 1 {name=l1106 lab=ibn_gm}
C {lab_pin.sym} 480 -250 0 0 {name=l1107 lab=g4}
C {lab_pin.sym} 520 -250 0 1 {name=l1108 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=MOG4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l1109 lab=x}
C {lab_pin.sym} 620 -220 0 1 {name=l1110 lab=ibn_gm}
C {lab_pin.sym} 580 -250 0 0 {name=l1111 lab=g4}
C {lab_pin.sym} 620 -250 0 1 {name=l1112 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=MOG5 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -280 0 1 {name=l1113 lab=x}
C {lab_pin.sym} 720 -220 0 1 {name=l1114 lab=ibn_gm}
C {lab_pin.sym} 680 -250 0 0 {name=l1115 lab=g4}
C {lab_pin.sym} 720 -250 0 1 {name=l1116 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=MOG6 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l1117 lab=x}
C {lab_pin.sym} 820 -220 0 1 {name=l1118 lab=ibn_gm}
C {lab_pin.sym} 780 -250 0 0 {name=l1119 lab=g4}
C {lab_pin.sym} 820 -250 0 1 {name=l1120 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -250 0 0 {name=MOG7 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l1121 lab=x}
C {lab_pin.sym} 920 -220 0 1 {name=l1122 lab=ibn_gm}
C {lab_pin.sym} 880 -250 0 0 {name=l1123 lab=g4}
C {lab_pin.sym} 920 -250 0 1 {name=l1124 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=MOG8 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l1125 lab=x}
C {lab_pin.sym} 1020 -220 0 1 {name=l1126 lab=ibn_gm}
C {lab_pin.sym} 980 -250 0 0 {name=l1127 lab=g4}
C {lab_pin.sym} 1020 -250 0 1 {name=l1128 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -90 0 0 {name=MOO1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -120 0 1 {name=l1129 lab=x}
C {lab_pin.sym} 320 -60 0 1 {name=l1130 lab=ibn_out}
C {lab_pin.sym} 280 -90 0 0 {name=l1131 lab=g4}
C {lab_pin.sym} 320 -90 0 1 {name=l1132 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -90 0 0 {name=MOO2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -120 0 1 {name=l1133 lab=x}
C {lab_pin.sym} 420 -60 0 1 {name=l1134 lab=ibn_out}
C {lab_pin.sym} 380 -90 0 0 {name=l1135 lab=g4}
C {lab_pin.sym} 420 -90 0 1 {name=l1136 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -90 0 0 {name=MOO3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -120 0 1 {name=l1137 lab=x}
C {lab_pin.sym} 520 -60 0 1 {name=l1138 lab=ibn_out}
C {lab_pin.sym} 480 -90 0 0 {name=l1139 lab=g4}
C {lab_pin.sym} 520 -90 0 1 {name=l1140 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -90 0 0 {name=MOO4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -120 0 1 {name=l1141 lab=x}
C {lab_pin.sym} 620 -60 0 1 {name=l1142 lab=ibn_out}
C {lab_pin.sym} 580 -90 0 0 {name=l1143 lab=g4}
C {lab_pin.sym} 620 -90 0 1 {name=l1144 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -90 0 0 {name=MOO5 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -120 0 1 {name=l1145 lab=x}
C {lab_pin.sym} 720 -60 0 1 {name=l1146 lab=ibn_out}
C {lab_pin.sym} 680 -90 0 0 {name=l1147 lab=g4}
C {lab_pin.sym} 720 -90 0 1 {name=l1148 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -90 0 0 {name=MOO6 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -120 0 1 {name=l1149 lab=x}
C {lab_pin.sym} 820 -60 0 1 {name=l1150 lab=ibn_out}
C {lab_pin.sym} 780 -90 0 0 {name=l1151 lab=g4}
C {lab_pin.sym} 820 -90 0 1 {name=l1152 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -90 0 0 {name=MOO7 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -120 0 1 {name=l1153 lab=x}
C {lab_pin.sym} 920 -60 0 1 {name=l1154 lab=ibn_out}
C {lab_pin.sym} 880 -90 0 0 {name=l1155 lab=g4}
C {lab_pin.sym} 920 -90 0 1 {name=l1156 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -90 0 0 {name=MOO8 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -120 0 1 {name=l1157 lab=x}
C {lab_pin.sym} 1020 -60 0 1 {name=l1158 lab=ibn_out}
C {lab_pin.sym} 980 -90 0 0 {name=l1159 lab=g4}
C {lab_pin.sym} 1020 -90 0 1 {name=l1160 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 70 0 0 {name=MOH1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 40 0 1 {name=l1161 lab=x}
C {lab_pin.sym} 320 100 0 1 {name=l1162 lab=ibn_hold}
C {lab_pin.sym} 280 70 0 0 {name=l1163 lab=g4}
C {lab_pin.sym} 320 70 0 1 {name=l1164 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 70 0 0 {name=MOH2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 40 0 1 {name=l1165 lab=x}
C {lab_pin.sym} 420 100 0 1 {name=l1166 lab=ibn_hold}
C {lab_pin.sym} 380 70 0 0 {name=l1167 lab=g4}
C {lab_pin.sym} 420 70 0 1 {name=l1168 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 70 0 0 {name=MOH3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 40 0 1 {name=l1169 lab=x}
C {lab_pin.sym} 520 100 0 1 {name=l1170 lab=ibn_hold}
C {lab_pin.sym} 480 70 0 0 {name=l1171 lab=g4}
C {lab_pin.sym} 520 70 0 1 {name=l1172 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 70 0 0 {name=MOH4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 40 0 1 {name=l1173 lab=x}
C {lab_pin.sym} 620 100 0 1 {name=l1174 lab=ibn_hold}
C {lab_pin.sym} 580 70 0 0 {name=l1175 lab=g4}
C {lab_pin.sym} 620 70 0 1 {name=l1176 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 70 0 0 {name=MOH5 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 40 0 1 {name=l1177 lab=x}
C {lab_pin.sym} 720 100 0 1 {name=l1178 lab=ibn_hold}
C {lab_pin.sym} 680 70 0 0 {name=l1179 lab=g4}
C {lab_pin.sym} 720 70 0 1 {name=l1180 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 70 0 0 {name=MOH6 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 40 0 1 {name=l1181 lab=x}
C {lab_pin.sym} 820 100 0 1 {name=l1182 lab=ibn_hold}
C {lab_pin.sym} 780 70 0 0 {name=l1183 lab=g4}
C {lab_pin.sym} 820 70 0 1 {name=l1184 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 70 0 0 {name=MOH7 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 40 0 1 {name=l1185 lab=x}
C {lab_pin.sym} 920 100 0 1 {name=l1186 lab=ibn_hold}
C {lab_pin.sym} 880 70 0 0 {name=l1187 lab=g4}
C {lab_pin.sym} 920 70 0 1 {name=l1188 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 70 0 0 {name=MOH8 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 40 0 1 {name=l1189 lab=x}
C {lab_pin.sym} 1020 100 0 1 {name=l1190 lab=ibn_hold}
C {lab_pin.sym} 980 70 0 0 {name=l1191 lab=g4}
C {lab_pin.sym} 1020 70 0 1 {name=l1192 lab=x}
T {self-cascode in place of the resistor, 0.15u/9u units:
bottom 12 in series (VDD to x), top 24 in series (x to gs).
The bottom carries the top's current, the K side's and the three
outputs': rho = 1 + 5 S_top/S_bottom = 3.5 puts the bottom at
i_f ~ 140, so I follows the PMOS specific current (near PTAT).
Kept narrow: four times the gate area here held gs near VDD
through a 1 ms supply ramp and stalled the start.
Trim: I scales with the unit W/L} 1400 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MSB_1 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l1193 lab=VDD}
C {lab_pin.sym} 1520 -570 0 1 {name=l1194 lab=sb_1}
C {lab_pin.sym} 1480 -600 0 0 {name=l1195 lab=gs}
C {lab_pin.sym} 1520 -600 0 1 {name=l1196 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -520 0 0 {name=MSB_2 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -550 0 1 {name=l1197 lab=sb_1}
C {lab_pin.sym} 1520 -490 0 1 {name=l1198 lab=sb_2}
C {lab_pin.sym} 1480 -520 0 0 {name=l1199 lab=gs}
C {lab_pin.sym} 1520 -520 0 1 {name=l1200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -440 0 0 {name=MSB_3 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -470 0 1 {name=l1201 lab=sb_2}
C {lab_pin.sym} 1520 -410 0 1 {name=l1202 lab=sb_3}
C {lab_pin.sym} 1480 -440 0 0 {name=l1203 lab=gs}
C {lab_pin.sym} 1520 -440 0 1 {name=l1204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -360 0 0 {name=MSB_4 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -390 0 1 {name=l1205 lab=sb_3}
C {lab_pin.sym} 1520 -330 0 1 {name=l1206 lab=sb_4}
C {lab_pin.sym} 1480 -360 0 0 {name=l1207 lab=gs}
C {lab_pin.sym} 1520 -360 0 1 {name=l1208 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -280 0 0 {name=MSB_5 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -310 0 1 {name=l1209 lab=sb_4}
C {lab_pin.sym} 1520 -250 0 1 {name=l1210 lab=sb_5}
C {lab_pin.sym} 1480 -280 0 0 {name=l1211 lab=gs}
C {lab_pin.sym} 1520 -280 0 1 {name=l1212 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MSB_6 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l1213 lab=sb_5}
C {lab_pin.sym} 1520 -170 0 1 {name=l1214 lab=sb_6}
C {lab_pin.sym} 1480 -200 0 0 {name=l1215 lab=gs}
C {lab_pin.sym} 1520 -200 0 1 {name=l1216 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -120 0 0 {name=MSB_7 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -150 0 1 {name=l1217 lab=sb_6}
C {lab_pin.sym} 1520 -90 0 1 {name=l1218 lab=sb_7}
C {lab_pin.sym} 1480 -120 0 0 {name=l1219 lab=gs}
C {lab_pin.sym} 1520 -120 0 1 {name=l1220 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -40 0 0 {name=MSB_8 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 1 {name=l1221 lab=sb_7}
C {lab_pin.sym} 1520 -10 0 1 {name=l1222 lab=sb_8}
C {lab_pin.sym} 1480 -40 0 0 {name=l1223 lab=gs}
C {lab_pin.sym} 1520 -40 0 1 {name=l1224 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 40 0 0 {name=MSB_9 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 10 0 1 {name=l1225 lab=sb_8}
C {lab_pin.sym} 1520 70 0 1 {name=l1226 lab=sb_9}
C {lab_pin.sym} 1480 40 0 0 {name=l1227 lab=gs}
C {lab_pin.sym} 1520 40 0 1 {name=l1228 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 120 0 0 {name=MSB_10 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 90 0 1 {name=l1229 lab=sb_9}
C {lab_pin.sym} 1520 150 0 1 {name=l1230 lab=sb_10}
C {lab_pin.sym} 1480 120 0 0 {name=l1231 lab=gs}
C {lab_pin.sym} 1520 120 0 1 {name=l1232 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MSB_11 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l1233 lab=sb_10}
C {lab_pin.sym} 1520 230 0 1 {name=l1234 lab=sb_11}
C {lab_pin.sym} 1480 200 0 0 {name=l1235 lab=gs}
C {lab_pin.sym} 1520 200 0 1 {name=l1236 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 280 0 0 {name=MSB_12 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 250 0 1 {name=l1237 lab=sb_11}
C {lab_pin.sym} 1520 310 0 1 {name=l1238 lab=x}
C {lab_pin.sym} 1480 280 0 0 {name=l1239 lab=gs}
C {lab_pin.sym} 1520 280 0 1 {name=l1240 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -600 0 0 {name=MST_1 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 1 {name=l1241 lab=x}
C {lab_pin.sym} 1720 -570 0 1 {name=l1242 lab=st_1}
C {lab_pin.sym} 1680 -600 0 0 {name=l1243 lab=gs}
C {lab_pin.sym} 1720 -600 0 1 {name=l1244 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -520 0 0 {name=MST_2 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -550 0 1 {name=l1245 lab=st_1}
C {lab_pin.sym} 1720 -490 0 1 {name=l1246 lab=st_2}
C {lab_pin.sym} 1680 -520 0 0 {name=l1247 lab=gs}
C {lab_pin.sym} 1720 -520 0 1 {name=l1248 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -440 0 0 {name=MST_3 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -470 0 1 {name=l1249 lab=st_2}
C {lab_pin.sym} 1720 -410 0 1 {name=l1250 lab=st_3}
C {lab_pin.sym} 1680 -440 0 0 {name=l1251 lab=gs}
C {lab_pin.sym} 1720 -440 0 1 {name=l1252 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -360 0 0 {name=MST_4 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -390 0 1 {name=l1253 lab=st_3}
C {lab_pin.sym} 1720 -330 0 1 {name=l1254 lab=st_4}
C {lab_pin.sym} 1680 -360 0 0 {name=l1255 lab=gs}
C {lab_pin.sym} 1720 -360 0 1 {name=l1256 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -280 0 0 {name=MST_5 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -310 0 1 {name=l1257 lab=st_4}
C {lab_pin.sym} 1720 -250 0 1 {name=l1258 lab=st_5}
C {lab_pin.sym} 1680 -280 0 0 {name=l1259 lab=gs}
C {lab_pin.sym} 1720 -280 0 1 {name=l1260 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=MST_6 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l1261 lab=st_5}
C {lab_pin.sym} 1720 -170 0 1 {name=l1262 lab=st_6}
C {lab_pin.sym} 1680 -200 0 0 {name=l1263 lab=gs}
C {lab_pin.sym} 1720 -200 0 1 {name=l1264 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -120 0 0 {name=MST_7 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -150 0 1 {name=l1265 lab=st_6}
C {lab_pin.sym} 1720 -90 0 1 {name=l1266 lab=st_7}
C {lab_pin.sym} 1680 -120 0 0 {name=l1267 lab=gs}
C {lab_pin.sym} 1720 -120 0 1 {name=l1268 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -40 0 0 {name=MST_8 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -70 0 1 {name=l1269 lab=st_7}
C {lab_pin.sym} 1720 -10 0 1 {name=l1270 lab=st_8}
C {lab_pin.sym} 1680 -40 0 0 {name=l1271 lab=gs}
C {lab_pin.sym} 1720 -40 0 1 {name=l1272 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 40 0 0 {name=MST_9 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 10 0 1 {name=l1273 lab=st_8}
C {lab_pin.sym} 1720 70 0 1 {name=l1274 lab=st_9}
C {lab_pin.sym} 1680 40 0 0 {name=l1275 lab=gs}
C {lab_pin.sym} 1720 40 0 1 {name=l1276 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 120 0 0 {name=MST_10 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 90 0 1 {name=l1277 lab=st_9}
C {lab_pin.sym} 1720 150 0 1 {name=l1278 lab=st_10}
C {lab_pin.sym} 1680 120 0 0 {name=l1279 lab=gs}
C {lab_pin.sym} 1720 120 0 1 {name=l1280 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MST_11 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l1281 lab=st_10}
C {lab_pin.sym} 1720 230 0 1 {name=l1282 lab=st_11}
C {lab_pin.sym} 1680 200 0 0 {name=l1283 lab=gs}
C {lab_pin.sym} 1720 200 0 1 {name=l1284 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 280 0 0 {name=MST_12 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 250 0 1 {name=l1285 lab=st_11}
C {lab_pin.sym} 1720 310 0 1 {name=l1286 lab=st_12}
C {lab_pin.sym} 1680 280 0 0 {name=l1287 lab=gs}
C {lab_pin.sym} 1720 280 0 1 {name=l1288 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 360 0 0 {name=MST_13 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 330 0 1 {name=l1289 lab=st_12}
C {lab_pin.sym} 1720 390 0 1 {name=l1290 lab=st_13}
C {lab_pin.sym} 1680 360 0 0 {name=l1291 lab=gs}
C {lab_pin.sym} 1720 360 0 1 {name=l1292 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 440 0 0 {name=MST_14 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 410 0 1 {name=l1293 lab=st_13}
C {lab_pin.sym} 1720 470 0 1 {name=l1294 lab=st_14}
C {lab_pin.sym} 1680 440 0 0 {name=l1295 lab=gs}
C {lab_pin.sym} 1720 440 0 1 {name=l1296 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 520 0 0 {name=MST_15 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 490 0 1 {name=l1297 lab=st_14}
C {lab_pin.sym} 1720 550 0 1 {name=l1298 lab=st_15}
C {lab_pin.sym} 1680 520 0 0 {name=l1299 lab=gs}
C {lab_pin.sym} 1720 520 0 1 {name=l1300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=MST_16 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l1301 lab=st_15}
C {lab_pin.sym} 1720 630 0 1 {name=l1302 lab=st_16}
C {lab_pin.sym} 1680 600 0 0 {name=l1303 lab=gs}
C {lab_pin.sym} 1720 600 0 1 {name=l1304 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 680 0 0 {name=MST_17 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 650 0 1 {name=l1305 lab=st_16}
C {lab_pin.sym} 1720 710 0 1 {name=l1306 lab=st_17}
C {lab_pin.sym} 1680 680 0 0 {name=l1307 lab=gs}
C {lab_pin.sym} 1720 680 0 1 {name=l1308 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 760 0 0 {name=MST_18 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 730 0 1 {name=l1309 lab=st_17}
C {lab_pin.sym} 1720 790 0 1 {name=l1310 lab=st_18}
C {lab_pin.sym} 1680 760 0 0 {name=l1311 lab=gs}
C {lab_pin.sym} 1720 760 0 1 {name=l1312 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 840 0 0 {name=MST_19 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 810 0 1 {name=l1313 lab=st_18}
C {lab_pin.sym} 1720 870 0 1 {name=l1314 lab=st_19}
C {lab_pin.sym} 1680 840 0 0 {name=l1315 lab=gs}
C {lab_pin.sym} 1720 840 0 1 {name=l1316 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 920 0 0 {name=MST_20 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 890 0 1 {name=l1317 lab=st_19}
C {lab_pin.sym} 1720 950 0 1 {name=l1318 lab=st_20}
C {lab_pin.sym} 1680 920 0 0 {name=l1319 lab=gs}
C {lab_pin.sym} 1720 920 0 1 {name=l1320 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1000 0 0 {name=MST_21 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 970 0 1 {name=l1321 lab=st_20}
C {lab_pin.sym} 1720 1030 0 1 {name=l1322 lab=st_21}
C {lab_pin.sym} 1680 1000 0 0 {name=l1323 lab=gs}
C {lab_pin.sym} 1720 1000 0 1 {name=l1324 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1080 0 0 {name=MST_22 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1050 0 1 {name=l1325 lab=st_21}
C {lab_pin.sym} 1720 1110 0 1 {name=l1326 lab=st_22}
C {lab_pin.sym} 1680 1080 0 0 {name=l1327 lab=gs}
C {lab_pin.sym} 1720 1080 0 1 {name=l1328 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1160 0 0 {name=MST_23 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1130 0 1 {name=l1329 lab=st_22}
C {lab_pin.sym} 1720 1190 0 1 {name=l1330 lab=st_23}
C {lab_pin.sym} 1680 1160 0 0 {name=l1331 lab=gs}
C {lab_pin.sym} 1720 1160 0 1 {name=l1332 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1240 0 0 {name=MST_24 l=9u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1210 0 1 {name=l1333 lab=st_23}
C {lab_pin.sym} 1720 1270 0 1 {name=l1334 lab=gs}
C {lab_pin.sym} 1680 1240 0 0 {name=l1335 lab=gs}
C {lab_pin.sym} 1720 1240 0 1 {name=l1336 lab=VDD}
T {NMOS mirror, each leg a self-cascode: the bottoms
(0.3u/10u, 20 in series) see the same small drain voltage in all three
legs; 0.3u units at twice the length halve the legs' ratio error.
Cascodes 0.3u/4u} 0 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1400 0 0 {name=MLAT l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1370 0 1 {name=l1337 lab=g4}
C {lab_pin.sym} 120 1430 0 1 {name=l1338 lab=leg_a}
C {lab_pin.sym} 80 1400 0 0 {name=l1339 lab=ng}
C {lab_pin.sym} 120 1400 0 1 {name=l1340 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1520 0 0 {name=MLAB_1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1490 0 1 {name=l1341 lab=leg_a}
C {lab_pin.sym} 120 1550 0 1 {name=l1342 lab=lab_1}
C {lab_pin.sym} 80 1520 0 0 {name=l1343 lab=ng}
C {lab_pin.sym} 120 1520 0 1 {name=l1344 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1600 0 0 {name=MLAB_2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1570 0 1 {name=l1345 lab=lab_1}
C {lab_pin.sym} 120 1630 0 1 {name=l1346 lab=lab_2}
C {lab_pin.sym} 80 1600 0 0 {name=l1347 lab=ng}
C {lab_pin.sym} 120 1600 0 1 {name=l1348 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1680 0 0 {name=MLAB_3 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1650 0 1 {name=l1349 lab=lab_2}
C {lab_pin.sym} 120 1710 0 1 {name=l1350 lab=lab_3}
C {lab_pin.sym} 80 1680 0 0 {name=l1351 lab=ng}
C {lab_pin.sym} 120 1680 0 1 {name=l1352 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1760 0 0 {name=MLAB_4 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1730 0 1 {name=l1353 lab=lab_3}
C {lab_pin.sym} 120 1790 0 1 {name=l1354 lab=lab_4}
C {lab_pin.sym} 80 1760 0 0 {name=l1355 lab=ng}
C {lab_pin.sym} 120 1760 0 1 {name=l1356 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1840 0 0 {name=MLAB_5 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1810 0 1 {name=l1357 lab=lab_4}
C {lab_pin.sym} 120 1870 0 1 {name=l1358 lab=lab_5}
C {lab_pin.sym} 80 1840 0 0 {name=l1359 lab=ng}
C {lab_pin.sym} 120 1840 0 1 {name=l1360 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1920 0 0 {name=MLAB_6 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1890 0 1 {name=l1361 lab=lab_5}
C {lab_pin.sym} 120 1950 0 1 {name=l1362 lab=lab_6}
C {lab_pin.sym} 80 1920 0 0 {name=l1363 lab=ng}
C {lab_pin.sym} 120 1920 0 1 {name=l1364 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2000 0 0 {name=MLAB_7 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1970 0 1 {name=l1365 lab=lab_6}
C {lab_pin.sym} 120 2030 0 1 {name=l1366 lab=lab_7}
C {lab_pin.sym} 80 2000 0 0 {name=l1367 lab=ng}
C {lab_pin.sym} 120 2000 0 1 {name=l1368 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2080 0 0 {name=MLAB_8 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2050 0 1 {name=l1369 lab=lab_7}
C {lab_pin.sym} 120 2110 0 1 {name=l1370 lab=lab_8}
C {lab_pin.sym} 80 2080 0 0 {name=l1371 lab=ng}
C {lab_pin.sym} 120 2080 0 1 {name=l1372 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2160 0 0 {name=MLAB_9 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2130 0 1 {name=l1373 lab=lab_8}
C {lab_pin.sym} 120 2190 0 1 {name=l1374 lab=lab_9}
C {lab_pin.sym} 80 2160 0 0 {name=l1375 lab=ng}
C {lab_pin.sym} 120 2160 0 1 {name=l1376 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2240 0 0 {name=MLAB_10 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2210 0 1 {name=l1377 lab=lab_9}
C {lab_pin.sym} 120 2270 0 1 {name=l1378 lab=lab_10}
C {lab_pin.sym} 80 2240 0 0 {name=l1379 lab=ng}
C {lab_pin.sym} 120 2240 0 1 {name=l1380 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2320 0 0 {name=MLAB_11 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2290 0 1 {name=l1381 lab=lab_10}
C {lab_pin.sym} 120 2350 0 1 {name=l1382 lab=lab_11}
C {lab_pin.sym} 80 2320 0 0 {name=l1383 lab=ng}
C {lab_pin.sym} 120 2320 0 1 {name=l1384 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2400 0 0 {name=MLAB_12 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2370 0 1 {name=l1385 lab=lab_11}
C {lab_pin.sym} 120 2430 0 1 {name=l1386 lab=lab_12}
C {lab_pin.sym} 80 2400 0 0 {name=l1387 lab=ng}
C {lab_pin.sym} 120 2400 0 1 {name=l1388 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2480 0 0 {name=MLAB_13 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2450 0 1 {name=l1389 lab=lab_12}
C {lab_pin.sym} 120 2510 0 1 {name=l1390 lab=lab_13}
C {lab_pin.sym} 80 2480 0 0 {name=l1391 lab=ng}
C {lab_pin.sym} 120 2480 0 1 {name=l1392 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2560 0 0 {name=MLAB_14 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2530 0 1 {name=l1393 lab=lab_13}
C {lab_pin.sym} 120 2590 0 1 {name=l1394 lab=lab_14}
C {lab_pin.sym} 80 2560 0 0 {name=l1395 lab=ng}
C {lab_pin.sym} 120 2560 0 1 {name=l1396 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2640 0 0 {name=MLAB_15 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2610 0 1 {name=l1397 lab=lab_14}
C {lab_pin.sym} 120 2670 0 1 {name=l1398 lab=lab_15}
C {lab_pin.sym} 80 2640 0 0 {name=l1399 lab=ng}
C {lab_pin.sym} 120 2640 0 1 {name=l1400 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2720 0 0 {name=MLAB_16 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2690 0 1 {name=l1401 lab=lab_15}
C {lab_pin.sym} 120 2750 0 1 {name=l1402 lab=lab_16}
C {lab_pin.sym} 80 2720 0 0 {name=l1403 lab=ng}
C {lab_pin.sym} 120 2720 0 1 {name=l1404 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2800 0 0 {name=MLAB_17 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2770 0 1 {name=l1405 lab=lab_16}
C {lab_pin.sym} 120 2830 0 1 {name=l1406 lab=lab_17}
C {lab_pin.sym} 80 2800 0 0 {name=l1407 lab=ng}
C {lab_pin.sym} 120 2800 0 1 {name=l1408 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2880 0 0 {name=MLAB_18 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2850 0 1 {name=l1409 lab=lab_17}
C {lab_pin.sym} 120 2910 0 1 {name=l1410 lab=lab_18}
C {lab_pin.sym} 80 2880 0 0 {name=l1411 lab=ng}
C {lab_pin.sym} 120 2880 0 1 {name=l1412 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2960 0 0 {name=MLAB_19 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2930 0 1 {name=l1413 lab=lab_18}
C {lab_pin.sym} 120 2990 0 1 {name=l1414 lab=lab_19}
C {lab_pin.sym} 80 2960 0 0 {name=l1415 lab=ng}
C {lab_pin.sym} 120 2960 0 1 {name=l1416 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3040 0 0 {name=MLAB_20 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3010 0 1 {name=l1417 lab=lab_19}
C {lab_pin.sym} 120 3070 0 1 {name=l1418 lab=VSS}
C {lab_pin.sym} 80 3040 0 0 {name=l1419 lab=ng}
C {lab_pin.sym} 120 3040 0 1 {name=l1420 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=MLBT l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l1421 lab=ng}
C {lab_pin.sym} 320 1430 0 1 {name=l1422 lab=leg_b}
C {lab_pin.sym} 280 1400 0 0 {name=l1423 lab=ng}
C {lab_pin.sym} 320 1400 0 1 {name=l1424 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1520 0 0 {name=MLBB_1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1490 0 1 {name=l1425 lab=leg_b}
C {lab_pin.sym} 320 1550 0 1 {name=l1426 lab=lbb_1}
C {lab_pin.sym} 280 1520 0 0 {name=l1427 lab=ng}
C {lab_pin.sym} 320 1520 0 1 {name=l1428 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MLBB_2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l1429 lab=lbb_1}
C {lab_pin.sym} 320 1630 0 1 {name=l1430 lab=lbb_2}
C {lab_pin.sym} 280 1600 0 0 {name=l1431 lab=ng}
C {lab_pin.sym} 320 1600 0 1 {name=l1432 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1680 0 0 {name=MLBB_3 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1650 0 1 {name=l1433 lab=lbb_2}
C {lab_pin.sym} 320 1710 0 1 {name=l1434 lab=lbb_3}
C {lab_pin.sym} 280 1680 0 0 {name=l1435 lab=ng}
C {lab_pin.sym} 320 1680 0 1 {name=l1436 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1760 0 0 {name=MLBB_4 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1730 0 1 {name=l1437 lab=lbb_3}
C {lab_pin.sym} 320 1790 0 1 {name=l1438 lab=lbb_4}
C {lab_pin.sym} 280 1760 0 0 {name=l1439 lab=ng}
C {lab_pin.sym} 320 1760 0 1 {name=l1440 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1840 0 0 {name=MLBB_5 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1810 0 1 {name=l1441 lab=lbb_4}
C {lab_pin.sym} 320 1870 0 1 {name=l1442 lab=lbb_5}
C {lab_pin.sym} 280 1840 0 0 {name=l1443 lab=ng}
C {lab_pin.sym} 320 1840 0 1 {name=l1444 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1920 0 0 {name=MLBB_6 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1890 0 1 {name=l1445 lab=lbb_5}
C {lab_pin.sym} 320 1950 0 1 {name=l1446 lab=lbb_6}
C {lab_pin.sym} 280 1920 0 0 {name=l1447 lab=ng}
C {lab_pin.sym} 320 1920 0 1 {name=l1448 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=MLBB_7 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l1449 lab=lbb_6}
C {lab_pin.sym} 320 2030 0 1 {name=l1450 lab=lbb_7}
C {lab_pin.sym} 280 2000 0 0 {name=l1451 lab=ng}
C {lab_pin.sym} 320 2000 0 1 {name=l1452 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2080 0 0 {name=MLBB_8 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2050 0 1 {name=l1453 lab=lbb_7}
C {lab_pin.sym} 320 2110 0 1 {name=l1454 lab=lbb_8}
C {lab_pin.sym} 280 2080 0 0 {name=l1455 lab=ng}
C {lab_pin.sym} 320 2080 0 1 {name=l1456 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2160 0 0 {name=MLBB_9 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2130 0 1 {name=l1457 lab=lbb_8}
C {lab_pin.sym} 320 2190 0 1 {name=l1458 lab=lbb_9}
C {lab_pin.sym} 280 2160 0 0 {name=l1459 lab=ng}
C {lab_pin.sym} 320 2160 0 1 {name=l1460 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2240 0 0 {name=MLBB_10 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2210 0 1 {name=l1461 lab=lbb_9}
C {lab_pin.sym} 320 2270 0 1 {name=l1462 lab=lbb_10}
C {lab_pin.sym} 280 2240 0 0 {name=l1463 lab=ng}
C {lab_pin.sym} 320 2240 0 1 {name=l1464 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2320 0 0 {name=MLBB_11 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2290 0 1 {name=l1465 lab=lbb_10}
C {lab_pin.sym} 320 2350 0 1 {name=l1466 lab=lbb_11}
C {lab_pin.sym} 280 2320 0 0 {name=l1467 lab=ng}
C {lab_pin.sym} 320 2320 0 1 {name=l1468 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=MLBB_12 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 1 {name=l1469 lab=lbb_11}
C {lab_pin.sym} 320 2430 0 1 {name=l1470 lab=lbb_12}
C {lab_pin.sym} 280 2400 0 0 {name=l1471 lab=ng}
C {lab_pin.sym} 320 2400 0 1 {name=l1472 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2480 0 0 {name=MLBB_13 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2450 0 1 {name=l1473 lab=lbb_12}
C {lab_pin.sym} 320 2510 0 1 {name=l1474 lab=lbb_13}
C {lab_pin.sym} 280 2480 0 0 {name=l1475 lab=ng}
C {lab_pin.sym} 320 2480 0 1 {name=l1476 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2560 0 0 {name=MLBB_14 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2530 0 1 {name=l1477 lab=lbb_13}
C {lab_pin.sym} 320 2590 0 1 {name=l1478 lab=lbb_14}
C {lab_pin.sym} 280 2560 0 0 {name=l1479 lab=ng}
C {lab_pin.sym} 320 2560 0 1 {name=l1480 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2640 0 0 {name=MLBB_15 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2610 0 1 {name=l1481 lab=lbb_14}
C {lab_pin.sym} 320 2670 0 1 {name=l1482 lab=lbb_15}
C {lab_pin.sym} 280 2640 0 0 {name=l1483 lab=ng}
C {lab_pin.sym} 320 2640 0 1 {name=l1484 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2720 0 0 {name=MLBB_16 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2690 0 1 {name=l1485 lab=lbb_15}
C {lab_pin.sym} 320 2750 0 1 {name=l1486 lab=lbb_16}
C {lab_pin.sym} 280 2720 0 0 {name=l1487 lab=ng}
C {lab_pin.sym} 320 2720 0 1 {name=l1488 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2800 0 0 {name=MLBB_17 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2770 0 1 {name=l1489 lab=lbb_16}
C {lab_pin.sym} 320 2830 0 1 {name=l1490 lab=lbb_17}
C {lab_pin.sym} 280 2800 0 0 {name=l1491 lab=ng}
C {lab_pin.sym} 320 2800 0 1 {name=l1492 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2880 0 0 {name=MLBB_18 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2850 0 1 {name=l1493 lab=lbb_17}
C {lab_pin.sym} 320 2910 0 1 {name=l1494 lab=lbb_18}
C {lab_pin.sym} 280 2880 0 0 {name=l1495 lab=ng}
C {lab_pin.sym} 320 2880 0 1 {name=l1496 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2960 0 0 {name=MLBB_19 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2930 0 1 {name=l1497 lab=lbb_18}
C {lab_pin.sym} 320 2990 0 1 {name=l1498 lab=lbb_19}
C {lab_pin.sym} 280 2960 0 0 {name=l1499 lab=ng}
C {lab_pin.sym} 320 2960 0 1 {name=l1500 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3040 0 0 {name=MLBB_20 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3010 0 1 {name=l1501 lab=lbb_19}
C {lab_pin.sym} 320 3070 0 1 {name=l1502 lab=VSS}
C {lab_pin.sym} 280 3040 0 0 {name=l1503 lab=ng}
C {lab_pin.sym} 320 3040 0 1 {name=l1504 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MLCT l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l1505 lab=gs}
C {lab_pin.sym} 520 1430 0 1 {name=l1506 lab=leg_c}
C {lab_pin.sym} 480 1400 0 0 {name=l1507 lab=ng}
C {lab_pin.sym} 520 1400 0 1 {name=l1508 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1520 0 0 {name=MLCB_1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1490 0 1 {name=l1509 lab=leg_c}
C {lab_pin.sym} 520 1550 0 1 {name=l1510 lab=lcb_1}
C {lab_pin.sym} 480 1520 0 0 {name=l1511 lab=ng}
C {lab_pin.sym} 520 1520 0 1 {name=l1512 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=MLCB_2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l1513 lab=lcb_1}
C {lab_pin.sym} 520 1630 0 1 {name=l1514 lab=lcb_2}
C {lab_pin.sym} 480 1600 0 0 {name=l1515 lab=ng}
C {lab_pin.sym} 520 1600 0 1 {name=l1516 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1680 0 0 {name=MLCB_3 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1650 0 1 {name=l1517 lab=lcb_2}
C {lab_pin.sym} 520 1710 0 1 {name=l1518 lab=lcb_3}
C {lab_pin.sym} 480 1680 0 0 {name=l1519 lab=ng}
C {lab_pin.sym} 520 1680 0 1 {name=l1520 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1760 0 0 {name=MLCB_4 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1730 0 1 {name=l1521 lab=lcb_3}
C {lab_pin.sym} 520 1790 0 1 {name=l1522 lab=lcb_4}
C {lab_pin.sym} 480 1760 0 0 {name=l1523 lab=ng}
C {lab_pin.sym} 520 1760 0 1 {name=l1524 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1840 0 0 {name=MLCB_5 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1810 0 1 {name=l1525 lab=lcb_4}
C {lab_pin.sym} 520 1870 0 1 {name=l1526 lab=lcb_5}
C {lab_pin.sym} 480 1840 0 0 {name=l1527 lab=ng}
C {lab_pin.sym} 520 1840 0 1 {name=l1528 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1920 0 0 {name=MLCB_6 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1890 0 1 {name=l1529 lab=lcb_5}
C {lab_pin.sym} 520 1950 0 1 {name=l1530 lab=lcb_6}
C {lab_pin.sym} 480 1920 0 0 {name=l1531 lab=ng}
C {lab_pin.sym} 520 1920 0 1 {name=l1532 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2000 0 0 {name=MLCB_7 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l1533 lab=lcb_6}
C {lab_pin.sym} 520 2030 0 1 {name=l1534 lab=lcb_7}
C {lab_pin.sym} 480 2000 0 0 {name=l1535 lab=ng}
C {lab_pin.sym} 520 2000 0 1 {name=l1536 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2080 0 0 {name=MLCB_8 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2050 0 1 {name=l1537 lab=lcb_7}
C {lab_pin.sym} 520 2110 0 1 {name=l1538 lab=lcb_8}
C {lab_pin.sym} 480 2080 0 0 {name=l1539 lab=ng}
C {lab_pin.sym} 520 2080 0 1 {name=l1540 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2160 0 0 {name=MLCB_9 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2130 0 1 {name=l1541 lab=lcb_8}
C {lab_pin.sym} 520 2190 0 1 {name=l1542 lab=lcb_9}
C {lab_pin.sym} 480 2160 0 0 {name=l1543 lab=ng}
C {lab_pin.sym} 520 2160 0 1 {name=l1544 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2240 0 0 {name=MLCB_10 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2210 0 1 {name=l1545 lab=lcb_9}
C {lab_pin.sym} 520 2270 0 1 {name=l1546 lab=lcb_10}
C {lab_pin.sym} 480 2240 0 0 {name=l1547 lab=ng}
C {lab_pin.sym} 520 2240 0 1 {name=l1548 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2320 0 0 {name=MLCB_11 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2290 0 1 {name=l1549 lab=lcb_10}
C {lab_pin.sym} 520 2350 0 1 {name=l1550 lab=lcb_11}
C {lab_pin.sym} 480 2320 0 0 {name=l1551 lab=ng}
C {lab_pin.sym} 520 2320 0 1 {name=l1552 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2400 0 0 {name=MLCB_12 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2370 0 1 {name=l1553 lab=lcb_11}
C {lab_pin.sym} 520 2430 0 1 {name=l1554 lab=lcb_12}
C {lab_pin.sym} 480 2400 0 0 {name=l1555 lab=ng}
C {lab_pin.sym} 520 2400 0 1 {name=l1556 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2480 0 0 {name=MLCB_13 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2450 0 1 {name=l1557 lab=lcb_12}
C {lab_pin.sym} 520 2510 0 1 {name=l1558 lab=lcb_13}
C {lab_pin.sym} 480 2480 0 0 {name=l1559 lab=ng}
C {lab_pin.sym} 520 2480 0 1 {name=l1560 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2560 0 0 {name=MLCB_14 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2530 0 1 {name=l1561 lab=lcb_13}
C {lab_pin.sym} 520 2590 0 1 {name=l1562 lab=lcb_14}
C {lab_pin.sym} 480 2560 0 0 {name=l1563 lab=ng}
C {lab_pin.sym} 520 2560 0 1 {name=l1564 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2640 0 0 {name=MLCB_15 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2610 0 1 {name=l1565 lab=lcb_14}
C {lab_pin.sym} 520 2670 0 1 {name=l1566 lab=lcb_15}
C {lab_pin.sym} 480 2640 0 0 {name=l1567 lab=ng}
C {lab_pin.sym} 520 2640 0 1 {name=l1568 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2720 0 0 {name=MLCB_16 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2690 0 1 {name=l1569 lab=lcb_15}
C {lab_pin.sym} 520 2750 0 1 {name=l1570 lab=lcb_16}
C {lab_pin.sym} 480 2720 0 0 {name=l1571 lab=ng}
C {lab_pin.sym} 520 2720 0 1 {name=l1572 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2800 0 0 {name=MLCB_17 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2770 0 1 {name=l1573 lab=lcb_16}
C {lab_pin.sym} 520 2830 0 1 {name=l1574 lab=lcb_17}
C {lab_pin.sym} 480 2800 0 0 {name=l1575 lab=ng}
C {lab_pin.sym} 520 2800 0 1 {name=l1576 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2880 0 0 {name=MLCB_18 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2850 0 1 {name=l1577 lab=lcb_17}
C {lab_pin.sym} 520 2910 0 1 {name=l1578 lab=lcb_18}
C {lab_pin.sym} 480 2880 0 0 {name=l1579 lab=ng}
C {lab_pin.sym} 520 2880 0 1 {name=l1580 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2960 0 0 {name=MLCB_19 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2930 0 1 {name=l1581 lab=lcb_18}
C {lab_pin.sym} 520 2990 0 1 {name=l1582 lab=lcb_19}
C {lab_pin.sym} 480 2960 0 0 {name=l1583 lab=ng}
C {lab_pin.sym} 520 2960 0 1 {name=l1584 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3040 0 0 {name=MLCB_20 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3010 0 1 {name=l1585 lab=lcb_19}
C {lab_pin.sym} 520 3070 0 1 {name=l1586 lab=VSS}
C {lab_pin.sym} 480 3040 0 0 {name=l1587 lab=ng}
C {lab_pin.sym} 520 3040 0 1 {name=l1588 lab=VSS}
T {start-up: a sense copy against a leaking NMOS whose source is ng.
Off (ng = 0): the leak pulls sense low and the injector feeds ng.
Running: ng near 0.2 V cuts the leak below 1 pA at typical, so sense
sits at VDD. No capacitor, so it re-arms after any supply dip.
Sense 0.15u/10u, leak 2u/1u: the sense must lose to the leak while
the K side is still off (slow ramps at tt and ss); running, the leak
adds about 2% at ff and 70 C} 1800 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 200 0 0 {name=MSENSE l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l362 lab=VDD}
C {lab_pin.sym} 1920 230 0 1 {name=l363 lab=sense}
C {lab_pin.sym} 1880 200 0 0 {name=l364 lab=g4}
C {lab_pin.sym} 1920 200 0 1 {name=l365 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=MLEAK l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l366 lab=sense}
C {lab_pin.sym} 1920 430 0 1 {name=l367 lab=ng}
C {lab_pin.sym} 1880 400 0 0 {name=l368 lab=VSS}
C {lab_pin.sym} 1920 400 0 1 {name=l369 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MINJ l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l370 lab=VDD}
C {lab_pin.sym} 2220 230 0 1 {name=l371 lab=ng}
C {lab_pin.sym} 2180 200 0 0 {name=l372 lab=sense}
C {lab_pin.sym} 2220 200 0 1 {name=l373 lab=VDD}
