v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {np_hold: hold buffer} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -180 0 0 {name=p5 lab=out}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=ibn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p7 lab=ibn}
C {lab_pin.sym} 20 30 0 1 {name=p8 lab=diode1_1}
C {lab_pin.sym} -20 0 0 0 {name=p9 lab=ibn}
C {lab_pin.sym} 20 0 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p11 lab=diode1_1}
C {lab_pin.sym} 20 130 0 1 {name=p12 lab=diode1_2}
C {lab_pin.sym} -20 100 0 0 {name=p13 lab=ibn}
C {lab_pin.sym} 20 100 0 1 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=p15 lab=diode1_2}
C {lab_pin.sym} 20 230 0 1 {name=p16 lab=diode1_3}
C {lab_pin.sym} -20 200 0 0 {name=p17 lab=ibn}
C {lab_pin.sym} 20 200 0 1 {name=p18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p19 lab=diode1_3}
C {lab_pin.sym} 20 330 0 1 {name=p20 lab=diode1_4}
C {lab_pin.sym} -20 300 0 0 {name=p21 lab=ibn}
C {lab_pin.sym} 20 300 0 1 {name=p22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=p23 lab=diode1_4}
C {lab_pin.sym} 20 430 0 1 {name=p24 lab=diode1_5}
C {lab_pin.sym} -20 400 0 0 {name=p25 lab=ibn}
C {lab_pin.sym} 20 400 0 1 {name=p26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M6 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=p27 lab=diode1_5}
C {lab_pin.sym} 20 530 0 1 {name=p28 lab=diode1_6}
C {lab_pin.sym} -20 500 0 0 {name=p29 lab=ibn}
C {lab_pin.sym} 20 500 0 1 {name=p30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M7 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p31 lab=diode1_6}
C {lab_pin.sym} 20 630 0 1 {name=p32 lab=diode1_7}
C {lab_pin.sym} -20 600 0 0 {name=p33 lab=ibn}
C {lab_pin.sym} 20 600 0 1 {name=p34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M8 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=p35 lab=diode1_7}
C {lab_pin.sym} 20 730 0 1 {name=p36 lab=diode1_8}
C {lab_pin.sym} -20 700 0 0 {name=p37 lab=ibn}
C {lab_pin.sym} 20 700 0 1 {name=p38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M9 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=p39 lab=diode1_8}
C {lab_pin.sym} 20 830 0 1 {name=p40 lab=diode1_9}
C {lab_pin.sym} -20 800 0 0 {name=p41 lab=ibn}
C {lab_pin.sym} 20 800 0 1 {name=p42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M10 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=p43 lab=diode1_9}
C {lab_pin.sym} 20 930 0 1 {name=p44 lab=diode1_10}
C {lab_pin.sym} -20 900 0 0 {name=p45 lab=ibn}
C {lab_pin.sym} 20 900 0 1 {name=p46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M11 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=p47 lab=diode1_10}
C {lab_pin.sym} 20 1030 0 1 {name=p48 lab=diode1_11}
C {lab_pin.sym} -20 1000 0 0 {name=p49 lab=ibn}
C {lab_pin.sym} 20 1000 0 1 {name=p50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M12 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=p51 lab=diode1_11}
C {lab_pin.sym} 20 1130 0 1 {name=p52 lab=VSS}
C {lab_pin.sym} -20 1100 0 0 {name=p53 lab=ibn}
C {lab_pin.sym} 20 1100 0 1 {name=p54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M13 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=p55 lab=ibn}
C {lab_pin.sym} 220 30 0 1 {name=p56 lab=diode2_1}
C {lab_pin.sym} 180 0 0 0 {name=p57 lab=ibn}
C {lab_pin.sym} 220 0 0 1 {name=p58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M14 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=p59 lab=diode2_1}
C {lab_pin.sym} 220 130 0 1 {name=p60 lab=diode2_2}
C {lab_pin.sym} 180 100 0 0 {name=p61 lab=ibn}
C {lab_pin.sym} 220 100 0 1 {name=p62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M15 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=p63 lab=diode2_2}
C {lab_pin.sym} 220 230 0 1 {name=p64 lab=diode2_3}
C {lab_pin.sym} 180 200 0 0 {name=p65 lab=ibn}
C {lab_pin.sym} 220 200 0 1 {name=p66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M16 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=p67 lab=diode2_3}
C {lab_pin.sym} 220 330 0 1 {name=p68 lab=diode2_4}
C {lab_pin.sym} 180 300 0 0 {name=p69 lab=ibn}
C {lab_pin.sym} 220 300 0 1 {name=p70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M17 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=p71 lab=diode2_4}
C {lab_pin.sym} 220 430 0 1 {name=p72 lab=diode2_5}
C {lab_pin.sym} 180 400 0 0 {name=p73 lab=ibn}
C {lab_pin.sym} 220 400 0 1 {name=p74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M18 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=p75 lab=diode2_5}
C {lab_pin.sym} 220 530 0 1 {name=p76 lab=diode2_6}
C {lab_pin.sym} 180 500 0 0 {name=p77 lab=ibn}
C {lab_pin.sym} 220 500 0 1 {name=p78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M19 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=p79 lab=diode2_6}
C {lab_pin.sym} 220 630 0 1 {name=p80 lab=diode2_7}
C {lab_pin.sym} 180 600 0 0 {name=p81 lab=ibn}
C {lab_pin.sym} 220 600 0 1 {name=p82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M20 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=p83 lab=diode2_7}
C {lab_pin.sym} 220 730 0 1 {name=p84 lab=diode2_8}
C {lab_pin.sym} 180 700 0 0 {name=p85 lab=ibn}
C {lab_pin.sym} 220 700 0 1 {name=p86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M21 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=p87 lab=diode2_8}
C {lab_pin.sym} 220 830 0 1 {name=p88 lab=diode2_9}
C {lab_pin.sym} 180 800 0 0 {name=p89 lab=ibn}
C {lab_pin.sym} 220 800 0 1 {name=p90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M22 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=p91 lab=diode2_9}
C {lab_pin.sym} 220 930 0 1 {name=p92 lab=diode2_10}
C {lab_pin.sym} 180 900 0 0 {name=p93 lab=ibn}
C {lab_pin.sym} 220 900 0 1 {name=p94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=M23 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=p95 lab=diode2_10}
C {lab_pin.sym} 220 1030 0 1 {name=p96 lab=diode2_11}
C {lab_pin.sym} 180 1000 0 0 {name=p97 lab=ibn}
C {lab_pin.sym} 220 1000 0 1 {name=p98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=M24 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=p99 lab=diode2_11}
C {lab_pin.sym} 220 1130 0 1 {name=p100 lab=VSS}
C {lab_pin.sym} 180 1100 0 0 {name=p101 lab=ibn}
C {lab_pin.sym} 220 1100 0 1 {name=p102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M25 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p103 lab=tail}
C {lab_pin.sym} 420 30 0 1 {name=p104 lab=tail1_1}
C {lab_pin.sym} 380 0 0 0 {name=p105 lab=ibn}
C {lab_pin.sym} 420 0 0 1 {name=p106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M26 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=p107 lab=tail1_1}
C {lab_pin.sym} 420 130 0 1 {name=p108 lab=tail1_2}
C {lab_pin.sym} 380 100 0 0 {name=p109 lab=ibn}
C {lab_pin.sym} 420 100 0 1 {name=p110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M27 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=p111 lab=tail1_2}
C {lab_pin.sym} 420 230 0 1 {name=p112 lab=tail1_3}
C {lab_pin.sym} 380 200 0 0 {name=p113 lab=ibn}
C {lab_pin.sym} 420 200 0 1 {name=p114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M28 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=p115 lab=tail1_3}
C {lab_pin.sym} 420 330 0 1 {name=p116 lab=tail1_4}
C {lab_pin.sym} 380 300 0 0 {name=p117 lab=ibn}
C {lab_pin.sym} 420 300 0 1 {name=p118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M29 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=p119 lab=tail1_4}
C {lab_pin.sym} 420 430 0 1 {name=p120 lab=tail1_5}
C {lab_pin.sym} 380 400 0 0 {name=p121 lab=ibn}
C {lab_pin.sym} 420 400 0 1 {name=p122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M30 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=p123 lab=tail1_5}
C {lab_pin.sym} 420 530 0 1 {name=p124 lab=tail1_6}
C {lab_pin.sym} 380 500 0 0 {name=p125 lab=ibn}
C {lab_pin.sym} 420 500 0 1 {name=p126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M31 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=p127 lab=tail1_6}
C {lab_pin.sym} 420 630 0 1 {name=p128 lab=tail1_7}
C {lab_pin.sym} 380 600 0 0 {name=p129 lab=ibn}
C {lab_pin.sym} 420 600 0 1 {name=p130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=M32 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=p131 lab=tail1_7}
C {lab_pin.sym} 420 730 0 1 {name=p132 lab=tail1_8}
C {lab_pin.sym} 380 700 0 0 {name=p133 lab=ibn}
C {lab_pin.sym} 420 700 0 1 {name=p134 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M33 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=p135 lab=tail1_8}
C {lab_pin.sym} 420 830 0 1 {name=p136 lab=tail1_9}
C {lab_pin.sym} 380 800 0 0 {name=p137 lab=ibn}
C {lab_pin.sym} 420 800 0 1 {name=p138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M34 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=p139 lab=tail1_9}
C {lab_pin.sym} 420 930 0 1 {name=p140 lab=tail1_10}
C {lab_pin.sym} 380 900 0 0 {name=p141 lab=ibn}
C {lab_pin.sym} 420 900 0 1 {name=p142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M35 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=p143 lab=tail1_10}
C {lab_pin.sym} 420 1030 0 1 {name=p144 lab=tail1_11}
C {lab_pin.sym} 380 1000 0 0 {name=p145 lab=ibn}
C {lab_pin.sym} 420 1000 0 1 {name=p146 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=M36 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=p147 lab=tail1_11}
C {lab_pin.sym} 420 1130 0 1 {name=p148 lab=VSS}
C {lab_pin.sym} 380 1100 0 0 {name=p149 lab=ibn}
C {lab_pin.sym} 420 1100 0 1 {name=p150 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M37 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p151 lab=tail}
C {lab_pin.sym} 620 30 0 1 {name=p152 lab=tail2_1}
C {lab_pin.sym} 580 0 0 0 {name=p153 lab=ibn}
C {lab_pin.sym} 620 0 0 1 {name=p154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M38 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=p155 lab=tail2_1}
C {lab_pin.sym} 620 130 0 1 {name=p156 lab=tail2_2}
C {lab_pin.sym} 580 100 0 0 {name=p157 lab=ibn}
C {lab_pin.sym} 620 100 0 1 {name=p158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M39 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=p159 lab=tail2_2}
C {lab_pin.sym} 620 230 0 1 {name=p160 lab=tail2_3}
C {lab_pin.sym} 580 200 0 0 {name=p161 lab=ibn}
C {lab_pin.sym} 620 200 0 1 {name=p162 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M40 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=p163 lab=tail2_3}
C {lab_pin.sym} 620 330 0 1 {name=p164 lab=tail2_4}
C {lab_pin.sym} 580 300 0 0 {name=p165 lab=ibn}
C {lab_pin.sym} 620 300 0 1 {name=p166 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M41 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=p167 lab=tail2_4}
C {lab_pin.sym} 620 430 0 1 {name=p168 lab=tail2_5}
C {lab_pin.sym} 580 400 0 0 {name=p169 lab=ibn}
C {lab_pin.sym} 620 400 0 1 {name=p170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M42 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=p171 lab=tail2_5}
C {lab_pin.sym} 620 530 0 1 {name=p172 lab=tail2_6}
C {lab_pin.sym} 580 500 0 0 {name=p173 lab=ibn}
C {lab_pin.sym} 620 500 0 1 {name=p174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M43 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=p175 lab=tail2_6}
C {lab_pin.sym} 620 630 0 1 {name=p176 lab=tail2_7}
C {lab_pin.sym} 580 600 0 0 {name=p177 lab=ibn}
C {lab_pin.sym} 620 600 0 1 {name=p178 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M44 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=p179 lab=tail2_7}
C {lab_pin.sym} 620 730 0 1 {name=p180 lab=tail2_8}
C {lab_pin.sym} 580 700 0 0 {name=p181 lab=ibn}
C {lab_pin.sym} 620 700 0 1 {name=p182 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M45 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=p183 lab=tail2_8}
C {lab_pin.sym} 620 830 0 1 {name=p184 lab=tail2_9}
C {lab_pin.sym} 580 800 0 0 {name=p185 lab=ibn}
C {lab_pin.sym} 620 800 0 1 {name=p186 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M46 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=p187 lab=tail2_9}
C {lab_pin.sym} 620 930 0 1 {name=p188 lab=tail2_10}
C {lab_pin.sym} 580 900 0 0 {name=p189 lab=ibn}
C {lab_pin.sym} 620 900 0 1 {name=p190 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=M47 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=p191 lab=tail2_10}
C {lab_pin.sym} 620 1030 0 1 {name=p192 lab=tail2_11}
C {lab_pin.sym} 580 1000 0 0 {name=p193 lab=ibn}
C {lab_pin.sym} 620 1000 0 1 {name=p194 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=M48 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=p195 lab=tail2_11}
C {lab_pin.sym} 620 1130 0 1 {name=p196 lab=VSS}
C {lab_pin.sym} 580 1100 0 0 {name=p197 lab=ibn}
C {lab_pin.sym} 620 1100 0 1 {name=p198 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M49 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p199 lab=out}
C {lab_pin.sym} 820 30 0 1 {name=p200 lab=sink1_1}
C {lab_pin.sym} 780 0 0 0 {name=p201 lab=ibn}
C {lab_pin.sym} 820 0 0 1 {name=p202 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M50 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=p203 lab=sink1_1}
C {lab_pin.sym} 820 130 0 1 {name=p204 lab=sink1_2}
C {lab_pin.sym} 780 100 0 0 {name=p205 lab=ibn}
C {lab_pin.sym} 820 100 0 1 {name=p206 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M51 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=p207 lab=sink1_2}
C {lab_pin.sym} 820 230 0 1 {name=p208 lab=sink1_3}
C {lab_pin.sym} 780 200 0 0 {name=p209 lab=ibn}
C {lab_pin.sym} 820 200 0 1 {name=p210 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M52 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=p211 lab=sink1_3}
C {lab_pin.sym} 820 330 0 1 {name=p212 lab=sink1_4}
C {lab_pin.sym} 780 300 0 0 {name=p213 lab=ibn}
C {lab_pin.sym} 820 300 0 1 {name=p214 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M53 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=p215 lab=sink1_4}
C {lab_pin.sym} 820 430 0 1 {name=p216 lab=sink1_5}
C {lab_pin.sym} 780 400 0 0 {name=p217 lab=ibn}
C {lab_pin.sym} 820 400 0 1 {name=p218 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M54 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=p219 lab=sink1_5}
C {lab_pin.sym} 820 530 0 1 {name=p220 lab=sink1_6}
C {lab_pin.sym} 780 500 0 0 {name=p221 lab=ibn}
C {lab_pin.sym} 820 500 0 1 {name=p222 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M55 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=p223 lab=sink1_6}
C {lab_pin.sym} 820 630 0 1 {name=p224 lab=sink1_7}
C {lab_pin.sym} 780 600 0 0 {name=p225 lab=ibn}
C {lab_pin.sym} 820 600 0 1 {name=p226 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=M56 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=p227 lab=sink1_7}
C {lab_pin.sym} 820 730 0 1 {name=p228 lab=sink1_8}
C {lab_pin.sym} 780 700 0 0 {name=p229 lab=ibn}
C {lab_pin.sym} 820 700 0 1 {name=p230 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M57 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=p231 lab=sink1_8}
C {lab_pin.sym} 820 830 0 1 {name=p232 lab=sink1_9}
C {lab_pin.sym} 780 800 0 0 {name=p233 lab=ibn}
C {lab_pin.sym} 820 800 0 1 {name=p234 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M58 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=p235 lab=sink1_9}
C {lab_pin.sym} 820 930 0 1 {name=p236 lab=sink1_10}
C {lab_pin.sym} 780 900 0 0 {name=p237 lab=ibn}
C {lab_pin.sym} 820 900 0 1 {name=p238 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=M59 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=p239 lab=sink1_10}
C {lab_pin.sym} 820 1030 0 1 {name=p240 lab=sink1_11}
C {lab_pin.sym} 780 1000 0 0 {name=p241 lab=ibn}
C {lab_pin.sym} 820 1000 0 1 {name=p242 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=M60 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=p243 lab=sink1_11}
C {lab_pin.sym} 820 1130 0 1 {name=p244 lab=VSS}
C {lab_pin.sym} 780 1100 0 0 {name=p245 lab=ibn}
C {lab_pin.sym} 820 1100 0 1 {name=p246 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M61 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=p247 lab=out}
C {lab_pin.sym} 1020 30 0 1 {name=p248 lab=sink2_1}
C {lab_pin.sym} 980 0 0 0 {name=p249 lab=ibn}
C {lab_pin.sym} 1020 0 0 1 {name=p250 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M62 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=p251 lab=sink2_1}
C {lab_pin.sym} 1020 130 0 1 {name=p252 lab=sink2_2}
C {lab_pin.sym} 980 100 0 0 {name=p253 lab=ibn}
C {lab_pin.sym} 1020 100 0 1 {name=p254 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M63 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=p255 lab=sink2_2}
C {lab_pin.sym} 1020 230 0 1 {name=p256 lab=sink2_3}
C {lab_pin.sym} 980 200 0 0 {name=p257 lab=ibn}
C {lab_pin.sym} 1020 200 0 1 {name=p258 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M64 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=p259 lab=sink2_3}
C {lab_pin.sym} 1020 330 0 1 {name=p260 lab=sink2_4}
C {lab_pin.sym} 980 300 0 0 {name=p261 lab=ibn}
C {lab_pin.sym} 1020 300 0 1 {name=p262 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M65 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=p263 lab=sink2_4}
C {lab_pin.sym} 1020 430 0 1 {name=p264 lab=sink2_5}
C {lab_pin.sym} 980 400 0 0 {name=p265 lab=ibn}
C {lab_pin.sym} 1020 400 0 1 {name=p266 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M66 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=p267 lab=sink2_5}
C {lab_pin.sym} 1020 530 0 1 {name=p268 lab=sink2_6}
C {lab_pin.sym} 980 500 0 0 {name=p269 lab=ibn}
C {lab_pin.sym} 1020 500 0 1 {name=p270 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M67 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=p271 lab=sink2_6}
C {lab_pin.sym} 1020 630 0 1 {name=p272 lab=sink2_7}
C {lab_pin.sym} 980 600 0 0 {name=p273 lab=ibn}
C {lab_pin.sym} 1020 600 0 1 {name=p274 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=M68 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=p275 lab=sink2_7}
C {lab_pin.sym} 1020 730 0 1 {name=p276 lab=sink2_8}
C {lab_pin.sym} 980 700 0 0 {name=p277 lab=ibn}
C {lab_pin.sym} 1020 700 0 1 {name=p278 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M69 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=p279 lab=sink2_8}
C {lab_pin.sym} 1020 830 0 1 {name=p280 lab=sink2_9}
C {lab_pin.sym} 980 800 0 0 {name=p281 lab=ibn}
C {lab_pin.sym} 1020 800 0 1 {name=p282 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=M70 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=p283 lab=sink2_9}
C {lab_pin.sym} 1020 930 0 1 {name=p284 lab=sink2_10}
C {lab_pin.sym} 980 900 0 0 {name=p285 lab=ibn}
C {lab_pin.sym} 1020 900 0 1 {name=p286 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=M71 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=p287 lab=sink2_10}
C {lab_pin.sym} 1020 1030 0 1 {name=p288 lab=sink2_11}
C {lab_pin.sym} 980 1000 0 0 {name=p289 lab=ibn}
C {lab_pin.sym} 1020 1000 0 1 {name=p290 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1100 0 0 {name=M72 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=p291 lab=sink2_11}
C {lab_pin.sym} 1020 1130 0 1 {name=p292 lab=VSS}
C {lab_pin.sym} 980 1100 0 0 {name=p293 lab=ibn}
C {lab_pin.sym} 1020 1100 0 1 {name=p294 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M73 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p295 lab=out}
C {lab_pin.sym} 1220 30 0 1 {name=p296 lab=sink3_1}
C {lab_pin.sym} 1180 0 0 0 {name=p297 lab=ibn}
C {lab_pin.sym} 1220 0 0 1 {name=p298 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M74 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=p299 lab=sink3_1}
C {lab_pin.sym} 1220 130 0 1 {name=p300 lab=sink3_2}
C {lab_pin.sym} 1180 100 0 0 {name=p301 lab=ibn}
C {lab_pin.sym} 1220 100 0 1 {name=p302 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M75 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=p303 lab=sink3_2}
C {lab_pin.sym} 1220 230 0 1 {name=p304 lab=sink3_3}
C {lab_pin.sym} 1180 200 0 0 {name=p305 lab=ibn}
C {lab_pin.sym} 1220 200 0 1 {name=p306 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M76 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=p307 lab=sink3_3}
C {lab_pin.sym} 1220 330 0 1 {name=p308 lab=sink3_4}
C {lab_pin.sym} 1180 300 0 0 {name=p309 lab=ibn}
C {lab_pin.sym} 1220 300 0 1 {name=p310 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M77 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=p311 lab=sink3_4}
C {lab_pin.sym} 1220 430 0 1 {name=p312 lab=sink3_5}
C {lab_pin.sym} 1180 400 0 0 {name=p313 lab=ibn}
C {lab_pin.sym} 1220 400 0 1 {name=p314 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M78 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=p315 lab=sink3_5}
C {lab_pin.sym} 1220 530 0 1 {name=p316 lab=sink3_6}
C {lab_pin.sym} 1180 500 0 0 {name=p317 lab=ibn}
C {lab_pin.sym} 1220 500 0 1 {name=p318 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M79 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=p319 lab=sink3_6}
C {lab_pin.sym} 1220 630 0 1 {name=p320 lab=sink3_7}
C {lab_pin.sym} 1180 600 0 0 {name=p321 lab=ibn}
C {lab_pin.sym} 1220 600 0 1 {name=p322 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=M80 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=p323 lab=sink3_7}
C {lab_pin.sym} 1220 730 0 1 {name=p324 lab=sink3_8}
C {lab_pin.sym} 1180 700 0 0 {name=p325 lab=ibn}
C {lab_pin.sym} 1220 700 0 1 {name=p326 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M81 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=p327 lab=sink3_8}
C {lab_pin.sym} 1220 830 0 1 {name=p328 lab=sink3_9}
C {lab_pin.sym} 1180 800 0 0 {name=p329 lab=ibn}
C {lab_pin.sym} 1220 800 0 1 {name=p330 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M82 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=p331 lab=sink3_9}
C {lab_pin.sym} 1220 930 0 1 {name=p332 lab=sink3_10}
C {lab_pin.sym} 1180 900 0 0 {name=p333 lab=ibn}
C {lab_pin.sym} 1220 900 0 1 {name=p334 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M83 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=p335 lab=sink3_10}
C {lab_pin.sym} 1220 1030 0 1 {name=p336 lab=sink3_11}
C {lab_pin.sym} 1180 1000 0 0 {name=p337 lab=ibn}
C {lab_pin.sym} 1220 1000 0 1 {name=p338 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=M84 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=p339 lab=sink3_11}
C {lab_pin.sym} 1220 1130 0 1 {name=p340 lab=VSS}
C {lab_pin.sym} 1180 1100 0 0 {name=p341 lab=ibn}
C {lab_pin.sym} 1220 1100 0 1 {name=p342 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M85 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=p343 lab=out}
C {lab_pin.sym} 1420 30 0 1 {name=p344 lab=sink4_1}
C {lab_pin.sym} 1380 0 0 0 {name=p345 lab=ibn}
C {lab_pin.sym} 1420 0 0 1 {name=p346 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M86 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=p347 lab=sink4_1}
C {lab_pin.sym} 1420 130 0 1 {name=p348 lab=sink4_2}
C {lab_pin.sym} 1380 100 0 0 {name=p349 lab=ibn}
C {lab_pin.sym} 1420 100 0 1 {name=p350 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M87 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=p351 lab=sink4_2}
C {lab_pin.sym} 1420 230 0 1 {name=p352 lab=sink4_3}
C {lab_pin.sym} 1380 200 0 0 {name=p353 lab=ibn}
C {lab_pin.sym} 1420 200 0 1 {name=p354 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=M88 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=p355 lab=sink4_3}
C {lab_pin.sym} 1420 330 0 1 {name=p356 lab=sink4_4}
C {lab_pin.sym} 1380 300 0 0 {name=p357 lab=ibn}
C {lab_pin.sym} 1420 300 0 1 {name=p358 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M89 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=p359 lab=sink4_4}
C {lab_pin.sym} 1420 430 0 1 {name=p360 lab=sink4_5}
C {lab_pin.sym} 1380 400 0 0 {name=p361 lab=ibn}
C {lab_pin.sym} 1420 400 0 1 {name=p362 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=M90 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=p363 lab=sink4_5}
C {lab_pin.sym} 1420 530 0 1 {name=p364 lab=sink4_6}
C {lab_pin.sym} 1380 500 0 0 {name=p365 lab=ibn}
C {lab_pin.sym} 1420 500 0 1 {name=p366 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M91 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=p367 lab=sink4_6}
C {lab_pin.sym} 1420 630 0 1 {name=p368 lab=sink4_7}
C {lab_pin.sym} 1380 600 0 0 {name=p369 lab=ibn}
C {lab_pin.sym} 1420 600 0 1 {name=p370 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=M92 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=p371 lab=sink4_7}
C {lab_pin.sym} 1420 730 0 1 {name=p372 lab=sink4_8}
C {lab_pin.sym} 1380 700 0 0 {name=p373 lab=ibn}
C {lab_pin.sym} 1420 700 0 1 {name=p374 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=M93 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=p375 lab=sink4_8}
C {lab_pin.sym} 1420 830 0 1 {name=p376 lab=sink4_9}
C {lab_pin.sym} 1380 800 0 0 {name=p377 lab=ibn}
C {lab_pin.sym} 1420 800 0 1 {name=p378 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=M94 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=p379 lab=sink4_9}
C {lab_pin.sym} 1420 930 0 1 {name=p380 lab=sink4_10}
C {lab_pin.sym} 1380 900 0 0 {name=p381 lab=ibn}
C {lab_pin.sym} 1420 900 0 1 {name=p382 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=M95 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=p383 lab=sink4_10}
C {lab_pin.sym} 1420 1030 0 1 {name=p384 lab=sink4_11}
C {lab_pin.sym} 1380 1000 0 0 {name=p385 lab=ibn}
C {lab_pin.sym} 1420 1000 0 1 {name=p386 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=M96 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=p387 lab=sink4_11}
C {lab_pin.sym} 1420 1130 0 1 {name=p388 lab=VSS}
C {lab_pin.sym} 1380 1100 0 0 {name=p389 lab=ibn}
C {lab_pin.sym} 1420 1100 0 1 {name=p390 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M97 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=p391 lab=out}
C {lab_pin.sym} 1620 30 0 1 {name=p392 lab=sink5_1}
C {lab_pin.sym} 1580 0 0 0 {name=p393 lab=ibn}
C {lab_pin.sym} 1620 0 0 1 {name=p394 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M98 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=p395 lab=sink5_1}
C {lab_pin.sym} 1620 130 0 1 {name=p396 lab=sink5_2}
C {lab_pin.sym} 1580 100 0 0 {name=p397 lab=ibn}
C {lab_pin.sym} 1620 100 0 1 {name=p398 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M99 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=p399 lab=sink5_2}
C {lab_pin.sym} 1620 230 0 1 {name=p400 lab=sink5_3}
C {lab_pin.sym} 1580 200 0 0 {name=p401 lab=ibn}
C {lab_pin.sym} 1620 200 0 1 {name=p402 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M100 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=p403 lab=sink5_3}
C {lab_pin.sym} 1620 330 0 1 {name=p404 lab=sink5_4}
C {lab_pin.sym} 1580 300 0 0 {name=p405 lab=ibn}
C {lab_pin.sym} 1620 300 0 1 {name=p406 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M101 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=p407 lab=sink5_4}
C {lab_pin.sym} 1620 430 0 1 {name=p408 lab=sink5_5}
C {lab_pin.sym} 1580 400 0 0 {name=p409 lab=ibn}
C {lab_pin.sym} 1620 400 0 1 {name=p410 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=M102 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=p411 lab=sink5_5}
C {lab_pin.sym} 1620 530 0 1 {name=p412 lab=sink5_6}
C {lab_pin.sym} 1580 500 0 0 {name=p413 lab=ibn}
C {lab_pin.sym} 1620 500 0 1 {name=p414 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M103 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=p415 lab=sink5_6}
C {lab_pin.sym} 1620 630 0 1 {name=p416 lab=sink5_7}
C {lab_pin.sym} 1580 600 0 0 {name=p417 lab=ibn}
C {lab_pin.sym} 1620 600 0 1 {name=p418 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=M104 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=p419 lab=sink5_7}
C {lab_pin.sym} 1620 730 0 1 {name=p420 lab=sink5_8}
C {lab_pin.sym} 1580 700 0 0 {name=p421 lab=ibn}
C {lab_pin.sym} 1620 700 0 1 {name=p422 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M105 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=p423 lab=sink5_8}
C {lab_pin.sym} 1620 830 0 1 {name=p424 lab=sink5_9}
C {lab_pin.sym} 1580 800 0 0 {name=p425 lab=ibn}
C {lab_pin.sym} 1620 800 0 1 {name=p426 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M106 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=p427 lab=sink5_9}
C {lab_pin.sym} 1620 930 0 1 {name=p428 lab=sink5_10}
C {lab_pin.sym} 1580 900 0 0 {name=p429 lab=ibn}
C {lab_pin.sym} 1620 900 0 1 {name=p430 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=M107 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=p431 lab=sink5_10}
C {lab_pin.sym} 1620 1030 0 1 {name=p432 lab=sink5_11}
C {lab_pin.sym} 1580 1000 0 0 {name=p433 lab=ibn}
C {lab_pin.sym} 1620 1000 0 1 {name=p434 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=M108 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=p435 lab=sink5_11}
C {lab_pin.sym} 1620 1130 0 1 {name=p436 lab=VSS}
C {lab_pin.sym} 1580 1100 0 0 {name=p437 lab=ibn}
C {lab_pin.sym} 1620 1100 0 1 {name=p438 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M109 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=p439 lab=out}
C {lab_pin.sym} 1820 30 0 1 {name=p440 lab=sink6_1}
C {lab_pin.sym} 1780 0 0 0 {name=p441 lab=ibn}
C {lab_pin.sym} 1820 0 0 1 {name=p442 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M110 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=p443 lab=sink6_1}
C {lab_pin.sym} 1820 130 0 1 {name=p444 lab=sink6_2}
C {lab_pin.sym} 1780 100 0 0 {name=p445 lab=ibn}
C {lab_pin.sym} 1820 100 0 1 {name=p446 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M111 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=p447 lab=sink6_2}
C {lab_pin.sym} 1820 230 0 1 {name=p448 lab=sink6_3}
C {lab_pin.sym} 1780 200 0 0 {name=p449 lab=ibn}
C {lab_pin.sym} 1820 200 0 1 {name=p450 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M112 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=p451 lab=sink6_3}
C {lab_pin.sym} 1820 330 0 1 {name=p452 lab=sink6_4}
C {lab_pin.sym} 1780 300 0 0 {name=p453 lab=ibn}
C {lab_pin.sym} 1820 300 0 1 {name=p454 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M113 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=p455 lab=sink6_4}
C {lab_pin.sym} 1820 430 0 1 {name=p456 lab=sink6_5}
C {lab_pin.sym} 1780 400 0 0 {name=p457 lab=ibn}
C {lab_pin.sym} 1820 400 0 1 {name=p458 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=M114 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=p459 lab=sink6_5}
C {lab_pin.sym} 1820 530 0 1 {name=p460 lab=sink6_6}
C {lab_pin.sym} 1780 500 0 0 {name=p461 lab=ibn}
C {lab_pin.sym} 1820 500 0 1 {name=p462 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M115 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=p463 lab=sink6_6}
C {lab_pin.sym} 1820 630 0 1 {name=p464 lab=sink6_7}
C {lab_pin.sym} 1780 600 0 0 {name=p465 lab=ibn}
C {lab_pin.sym} 1820 600 0 1 {name=p466 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=M116 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=p467 lab=sink6_7}
C {lab_pin.sym} 1820 730 0 1 {name=p468 lab=sink6_8}
C {lab_pin.sym} 1780 700 0 0 {name=p469 lab=ibn}
C {lab_pin.sym} 1820 700 0 1 {name=p470 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=M117 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=p471 lab=sink6_8}
C {lab_pin.sym} 1820 830 0 1 {name=p472 lab=sink6_9}
C {lab_pin.sym} 1780 800 0 0 {name=p473 lab=ibn}
C {lab_pin.sym} 1820 800 0 1 {name=p474 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=M118 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=p475 lab=sink6_9}
C {lab_pin.sym} 1820 930 0 1 {name=p476 lab=sink6_10}
C {lab_pin.sym} 1780 900 0 0 {name=p477 lab=ibn}
C {lab_pin.sym} 1820 900 0 1 {name=p478 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=M119 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=p479 lab=sink6_10}
C {lab_pin.sym} 1820 1030 0 1 {name=p480 lab=sink6_11}
C {lab_pin.sym} 1780 1000 0 0 {name=p481 lab=ibn}
C {lab_pin.sym} 1820 1000 0 1 {name=p482 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=M120 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=p483 lab=sink6_11}
C {lab_pin.sym} 1820 1130 0 1 {name=p484 lab=VSS}
C {lab_pin.sym} 1780 1100 0 0 {name=p485 lab=ibn}
C {lab_pin.sym} 1820 1100 0 1 {name=p486 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M121 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=p487 lab=out}
C {lab_pin.sym} 2020 30 0 1 {name=p488 lab=sink7_1}
C {lab_pin.sym} 1980 0 0 0 {name=p489 lab=ibn}
C {lab_pin.sym} 2020 0 0 1 {name=p490 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=M122 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=p491 lab=sink7_1}
C {lab_pin.sym} 2020 130 0 1 {name=p492 lab=sink7_2}
C {lab_pin.sym} 1980 100 0 0 {name=p493 lab=ibn}
C {lab_pin.sym} 2020 100 0 1 {name=p494 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M123 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=p495 lab=sink7_2}
C {lab_pin.sym} 2020 230 0 1 {name=p496 lab=sink7_3}
C {lab_pin.sym} 1980 200 0 0 {name=p497 lab=ibn}
C {lab_pin.sym} 2020 200 0 1 {name=p498 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M124 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=p499 lab=sink7_3}
C {lab_pin.sym} 2020 330 0 1 {name=p500 lab=sink7_4}
C {lab_pin.sym} 1980 300 0 0 {name=p501 lab=ibn}
C {lab_pin.sym} 2020 300 0 1 {name=p502 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M125 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=p503 lab=sink7_4}
C {lab_pin.sym} 2020 430 0 1 {name=p504 lab=sink7_5}
C {lab_pin.sym} 1980 400 0 0 {name=p505 lab=ibn}
C {lab_pin.sym} 2020 400 0 1 {name=p506 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=M126 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=p507 lab=sink7_5}
C {lab_pin.sym} 2020 530 0 1 {name=p508 lab=sink7_6}
C {lab_pin.sym} 1980 500 0 0 {name=p509 lab=ibn}
C {lab_pin.sym} 2020 500 0 1 {name=p510 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M127 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=p511 lab=sink7_6}
C {lab_pin.sym} 2020 630 0 1 {name=p512 lab=sink7_7}
C {lab_pin.sym} 1980 600 0 0 {name=p513 lab=ibn}
C {lab_pin.sym} 2020 600 0 1 {name=p514 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=M128 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=p515 lab=sink7_7}
C {lab_pin.sym} 2020 730 0 1 {name=p516 lab=sink7_8}
C {lab_pin.sym} 1980 700 0 0 {name=p517 lab=ibn}
C {lab_pin.sym} 2020 700 0 1 {name=p518 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=M129 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=p519 lab=sink7_8}
C {lab_pin.sym} 2020 830 0 1 {name=p520 lab=sink7_9}
C {lab_pin.sym} 1980 800 0 0 {name=p521 lab=ibn}
C {lab_pin.sym} 2020 800 0 1 {name=p522 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=M130 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=p523 lab=sink7_9}
C {lab_pin.sym} 2020 930 0 1 {name=p524 lab=sink7_10}
C {lab_pin.sym} 1980 900 0 0 {name=p525 lab=ibn}
C {lab_pin.sym} 2020 900 0 1 {name=p526 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=M131 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=p527 lab=sink7_10}
C {lab_pin.sym} 2020 1030 0 1 {name=p528 lab=sink7_11}
C {lab_pin.sym} 1980 1000 0 0 {name=p529 lab=ibn}
C {lab_pin.sym} 2020 1000 0 1 {name=p530 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1100 0 0 {name=M132 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 1 {name=p531 lab=sink7_11}
C {lab_pin.sym} 2020 1130 0 1 {name=p532 lab=VSS}
C {lab_pin.sym} 1980 1100 0 0 {name=p533 lab=ibn}
C {lab_pin.sym} 2020 1100 0 1 {name=p534 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M133 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=p535 lab=out}
C {lab_pin.sym} 2220 30 0 1 {name=p536 lab=sink8_1}
C {lab_pin.sym} 2180 0 0 0 {name=p537 lab=ibn}
C {lab_pin.sym} 2220 0 0 1 {name=p538 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=M134 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=p539 lab=sink8_1}
C {lab_pin.sym} 2220 130 0 1 {name=p540 lab=sink8_2}
C {lab_pin.sym} 2180 100 0 0 {name=p541 lab=ibn}
C {lab_pin.sym} 2220 100 0 1 {name=p542 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=M135 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=p543 lab=sink8_2}
C {lab_pin.sym} 2220 230 0 1 {name=p544 lab=sink8_3}
C {lab_pin.sym} 2180 200 0 0 {name=p545 lab=ibn}
C {lab_pin.sym} 2220 200 0 1 {name=p546 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=M136 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=p547 lab=sink8_3}
C {lab_pin.sym} 2220 330 0 1 {name=p548 lab=sink8_4}
C {lab_pin.sym} 2180 300 0 0 {name=p549 lab=ibn}
C {lab_pin.sym} 2220 300 0 1 {name=p550 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=M137 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=p551 lab=sink8_4}
C {lab_pin.sym} 2220 430 0 1 {name=p552 lab=sink8_5}
C {lab_pin.sym} 2180 400 0 0 {name=p553 lab=ibn}
C {lab_pin.sym} 2220 400 0 1 {name=p554 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=M138 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 1 {name=p555 lab=sink8_5}
C {lab_pin.sym} 2220 530 0 1 {name=p556 lab=sink8_6}
C {lab_pin.sym} 2180 500 0 0 {name=p557 lab=ibn}
C {lab_pin.sym} 2220 500 0 1 {name=p558 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=M139 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=p559 lab=sink8_6}
C {lab_pin.sym} 2220 630 0 1 {name=p560 lab=sink8_7}
C {lab_pin.sym} 2180 600 0 0 {name=p561 lab=ibn}
C {lab_pin.sym} 2220 600 0 1 {name=p562 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 700 0 0 {name=M140 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 670 0 1 {name=p563 lab=sink8_7}
C {lab_pin.sym} 2220 730 0 1 {name=p564 lab=sink8_8}
C {lab_pin.sym} 2180 700 0 0 {name=p565 lab=ibn}
C {lab_pin.sym} 2220 700 0 1 {name=p566 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=M141 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 770 0 1 {name=p567 lab=sink8_8}
C {lab_pin.sym} 2220 830 0 1 {name=p568 lab=sink8_9}
C {lab_pin.sym} 2180 800 0 0 {name=p569 lab=ibn}
C {lab_pin.sym} 2220 800 0 1 {name=p570 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 900 0 0 {name=M142 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 870 0 1 {name=p571 lab=sink8_9}
C {lab_pin.sym} 2220 930 0 1 {name=p572 lab=sink8_10}
C {lab_pin.sym} 2180 900 0 0 {name=p573 lab=ibn}
C {lab_pin.sym} 2220 900 0 1 {name=p574 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1000 0 0 {name=M143 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 970 0 1 {name=p575 lab=sink8_10}
C {lab_pin.sym} 2220 1030 0 1 {name=p576 lab=sink8_11}
C {lab_pin.sym} 2180 1000 0 0 {name=p577 lab=ibn}
C {lab_pin.sym} 2220 1000 0 1 {name=p578 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1100 0 0 {name=M144 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 1 {name=p579 lab=sink8_11}
C {lab_pin.sym} 2220 1130 0 1 {name=p580 lab=VSS}
C {lab_pin.sym} 2180 1100 0 0 {name=p581 lab=ibn}
C {lab_pin.sym} 2220 1100 0 1 {name=p582 lab=VSS}
T {bias diode, tail and sink: strings of twelve 0.75u/0.13u in series
(short units, see np_buf). Diode and tail two strings each, 1.5 nA;
sink eight, 6 nA. 2.3 um2 a side (copy sigma 8% at fast 70 C) keeps the
unity gain within 20% of its mean over mismatch there, where four
0.3u/0.13u (0.16 um2) spread it from 16 to 60 kHz.} -60 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M145 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=p583 lab=mirror}
C {lab_pin.sym} 20 -570 0 1 {name=p584 lab=tail}
C {lab_pin.sym} -20 -600 0 0 {name=p585 lab=inn}
C {lab_pin.sym} 20 -600 0 1 {name=p586 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -600 0 0 {name=M146 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=p587 lab=mirror}
C {lab_pin.sym} 220 -570 0 1 {name=p588 lab=tail}
C {lab_pin.sym} 180 -600 0 0 {name=p589 lab=inn}
C {lab_pin.sym} 220 -600 0 1 {name=p590 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=M147 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=p591 lab=stage}
C {lab_pin.sym} 420 -570 0 1 {name=p592 lab=tail}
C {lab_pin.sym} 380 -600 0 0 {name=p593 lab=inp}
C {lab_pin.sym} 420 -600 0 1 {name=p594 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=M148 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=p595 lab=stage}
C {lab_pin.sym} 620 -570 0 1 {name=p596 lab=tail}
C {lab_pin.sym} 580 -600 0 0 {name=p597 lab=inp}
C {lab_pin.sym} 620 -600 0 1 {name=p598 lab=VSS}
T {input pair: two 2u/4u a side, 16 um2 a side keeps the
offset that B2 pumps onto C near 1.8 mV sigma. Long devices
are fine here: both drains sit near VDD.} -60 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=M149 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=p599 lab=VDD}
C {lab_pin.sym} 20 -770 0 1 {name=p600 lab=mirror}
C {lab_pin.sym} -20 -800 0 0 {name=p601 lab=mirror}
C {lab_pin.sym} 20 -800 0 1 {name=p602 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=M150 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -830 0 1 {name=p603 lab=VDD}
C {lab_pin.sym} 220 -770 0 1 {name=p604 lab=mirror}
C {lab_pin.sym} 180 -800 0 0 {name=p605 lab=mirror}
C {lab_pin.sym} 220 -800 0 1 {name=p606 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=M151 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=p607 lab=VDD}
C {lab_pin.sym} 420 -770 0 1 {name=p608 lab=stage}
C {lab_pin.sym} 380 -800 0 0 {name=p609 lab=mirror}
C {lab_pin.sym} 420 -800 0 1 {name=p610 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=M152 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -830 0 1 {name=p611 lab=VDD}
C {lab_pin.sym} 620 -770 0 1 {name=p612 lab=stage}
C {lab_pin.sym} 580 -800 0 0 {name=p613 lab=mirror}
C {lab_pin.sym} 620 -800 0 1 {name=p614 lab=VDD}
T {mirror: two 1u/4u a side; small gates keep the
mirror pole well above the 20 kHz unity gain} -60 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -800 0 0 {name=M153 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -830 0 1 {name=p615 lab=VDD}
C {lab_pin.sym} 1020 -770 0 1 {name=p616 lab=out}
C {lab_pin.sym} 980 -800 0 0 {name=p617 lab=stage}
C {lab_pin.sym} 1020 -800 0 1 {name=p618 lab=VDD}
T {output 2u/0.5u: eight times the mirror W/L,
so the first stage balances at the 6 nA sink.
Zout about 1/(gm A1), near 0.12 MOhm at 1 Hz} 1060 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -700 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -730 0 1 {name=p619 lab=stage}
C {lab_pin.sym} 1300 -670 0 1 {name=p620 lab=out}
T {Miller 0.29 pF: unity gain 20 kHz at fast 70 C,
phase margin above 70 degrees with and without
ota on the output, over mismatch and extracted} 1360 -720 0 0 0.2 0.2 {}
