v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {np_buf: output buffer} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -180 0 0 {name=p5 lab=out}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=ibn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p7 lab=ibn}
C {lab_pin.sym} 20 30 0 1 {name=p8 lab=diode1_1}
C {lab_pin.sym} -20 0 0 0 {name=p9 lab=ibn}
C {lab_pin.sym} 20 0 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p11 lab=diode1_1}
C {lab_pin.sym} 20 130 0 1 {name=p12 lab=diode1_2}
C {lab_pin.sym} -20 100 0 0 {name=p13 lab=ibn}
C {lab_pin.sym} 20 100 0 1 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=p15 lab=diode1_2}
C {lab_pin.sym} 20 230 0 1 {name=p16 lab=diode1_3}
C {lab_pin.sym} -20 200 0 0 {name=p17 lab=ibn}
C {lab_pin.sym} 20 200 0 1 {name=p18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p19 lab=diode1_3}
C {lab_pin.sym} 20 330 0 1 {name=p20 lab=diode1_4}
C {lab_pin.sym} -20 300 0 0 {name=p21 lab=ibn}
C {lab_pin.sym} 20 300 0 1 {name=p22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=p23 lab=diode1_4}
C {lab_pin.sym} 20 430 0 1 {name=p24 lab=diode1_5}
C {lab_pin.sym} -20 400 0 0 {name=p25 lab=ibn}
C {lab_pin.sym} 20 400 0 1 {name=p26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=p27 lab=diode1_5}
C {lab_pin.sym} 20 530 0 1 {name=p28 lab=diode1_6}
C {lab_pin.sym} -20 500 0 0 {name=p29 lab=ibn}
C {lab_pin.sym} 20 500 0 1 {name=p30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p31 lab=diode1_6}
C {lab_pin.sym} 20 630 0 1 {name=p32 lab=diode1_7}
C {lab_pin.sym} -20 600 0 0 {name=p33 lab=ibn}
C {lab_pin.sym} 20 600 0 1 {name=p34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=p35 lab=diode1_7}
C {lab_pin.sym} 20 730 0 1 {name=p36 lab=VSS}
C {lab_pin.sym} -20 700 0 0 {name=p37 lab=ibn}
C {lab_pin.sym} 20 700 0 1 {name=p38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=p39 lab=ibn}
C {lab_pin.sym} 220 30 0 1 {name=p40 lab=diode2_1}
C {lab_pin.sym} 180 0 0 0 {name=p41 lab=ibn}
C {lab_pin.sym} 220 0 0 1 {name=p42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=p43 lab=diode2_1}
C {lab_pin.sym} 220 130 0 1 {name=p44 lab=diode2_2}
C {lab_pin.sym} 180 100 0 0 {name=p45 lab=ibn}
C {lab_pin.sym} 220 100 0 1 {name=p46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=p47 lab=diode2_2}
C {lab_pin.sym} 220 230 0 1 {name=p48 lab=diode2_3}
C {lab_pin.sym} 180 200 0 0 {name=p49 lab=ibn}
C {lab_pin.sym} 220 200 0 1 {name=p50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=p51 lab=diode2_3}
C {lab_pin.sym} 220 330 0 1 {name=p52 lab=diode2_4}
C {lab_pin.sym} 180 300 0 0 {name=p53 lab=ibn}
C {lab_pin.sym} 220 300 0 1 {name=p54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=p55 lab=diode2_4}
C {lab_pin.sym} 220 430 0 1 {name=p56 lab=diode2_5}
C {lab_pin.sym} 180 400 0 0 {name=p57 lab=ibn}
C {lab_pin.sym} 220 400 0 1 {name=p58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=p59 lab=diode2_5}
C {lab_pin.sym} 220 530 0 1 {name=p60 lab=diode2_6}
C {lab_pin.sym} 180 500 0 0 {name=p61 lab=ibn}
C {lab_pin.sym} 220 500 0 1 {name=p62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=p63 lab=diode2_6}
C {lab_pin.sym} 220 630 0 1 {name=p64 lab=diode2_7}
C {lab_pin.sym} 180 600 0 0 {name=p65 lab=ibn}
C {lab_pin.sym} 220 600 0 1 {name=p66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=p67 lab=diode2_7}
C {lab_pin.sym} 220 730 0 1 {name=p68 lab=VSS}
C {lab_pin.sym} 180 700 0 0 {name=p69 lab=ibn}
C {lab_pin.sym} 220 700 0 1 {name=p70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p71 lab=tail}
C {lab_pin.sym} 420 30 0 1 {name=p72 lab=tail1_1}
C {lab_pin.sym} 380 0 0 0 {name=p73 lab=ibn}
C {lab_pin.sym} 420 0 0 1 {name=p74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=p75 lab=tail1_1}
C {lab_pin.sym} 420 130 0 1 {name=p76 lab=tail1_2}
C {lab_pin.sym} 380 100 0 0 {name=p77 lab=ibn}
C {lab_pin.sym} 420 100 0 1 {name=p78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=p79 lab=tail1_2}
C {lab_pin.sym} 420 230 0 1 {name=p80 lab=tail1_3}
C {lab_pin.sym} 380 200 0 0 {name=p81 lab=ibn}
C {lab_pin.sym} 420 200 0 1 {name=p82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=p83 lab=tail1_3}
C {lab_pin.sym} 420 330 0 1 {name=p84 lab=tail1_4}
C {lab_pin.sym} 380 300 0 0 {name=p85 lab=ibn}
C {lab_pin.sym} 420 300 0 1 {name=p86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=p87 lab=tail1_4}
C {lab_pin.sym} 420 430 0 1 {name=p88 lab=tail1_5}
C {lab_pin.sym} 380 400 0 0 {name=p89 lab=ibn}
C {lab_pin.sym} 420 400 0 1 {name=p90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=p91 lab=tail1_5}
C {lab_pin.sym} 420 530 0 1 {name=p92 lab=tail1_6}
C {lab_pin.sym} 380 500 0 0 {name=p93 lab=ibn}
C {lab_pin.sym} 420 500 0 1 {name=p94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=p95 lab=tail1_6}
C {lab_pin.sym} 420 630 0 1 {name=p96 lab=tail1_7}
C {lab_pin.sym} 380 600 0 0 {name=p97 lab=ibn}
C {lab_pin.sym} 420 600 0 1 {name=p98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=p99 lab=tail1_7}
C {lab_pin.sym} 420 730 0 1 {name=p100 lab=VSS}
C {lab_pin.sym} 380 700 0 0 {name=p101 lab=ibn}
C {lab_pin.sym} 420 700 0 1 {name=p102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p103 lab=tail}
C {lab_pin.sym} 620 30 0 1 {name=p104 lab=tail2_1}
C {lab_pin.sym} 580 0 0 0 {name=p105 lab=ibn}
C {lab_pin.sym} 620 0 0 1 {name=p106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=p107 lab=tail2_1}
C {lab_pin.sym} 620 130 0 1 {name=p108 lab=tail2_2}
C {lab_pin.sym} 580 100 0 0 {name=p109 lab=ibn}
C {lab_pin.sym} 620 100 0 1 {name=p110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=p111 lab=tail2_2}
C {lab_pin.sym} 620 230 0 1 {name=p112 lab=tail2_3}
C {lab_pin.sym} 580 200 0 0 {name=p113 lab=ibn}
C {lab_pin.sym} 620 200 0 1 {name=p114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=p115 lab=tail2_3}
C {lab_pin.sym} 620 330 0 1 {name=p116 lab=tail2_4}
C {lab_pin.sym} 580 300 0 0 {name=p117 lab=ibn}
C {lab_pin.sym} 620 300 0 1 {name=p118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=p119 lab=tail2_4}
C {lab_pin.sym} 620 430 0 1 {name=p120 lab=tail2_5}
C {lab_pin.sym} 580 400 0 0 {name=p121 lab=ibn}
C {lab_pin.sym} 620 400 0 1 {name=p122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=p123 lab=tail2_5}
C {lab_pin.sym} 620 530 0 1 {name=p124 lab=tail2_6}
C {lab_pin.sym} 580 500 0 0 {name=p125 lab=ibn}
C {lab_pin.sym} 620 500 0 1 {name=p126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=p127 lab=tail2_6}
C {lab_pin.sym} 620 630 0 1 {name=p128 lab=tail2_7}
C {lab_pin.sym} 580 600 0 0 {name=p129 lab=ibn}
C {lab_pin.sym} 620 600 0 1 {name=p130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=p131 lab=tail2_7}
C {lab_pin.sym} 620 730 0 1 {name=p132 lab=VSS}
C {lab_pin.sym} 580 700 0 0 {name=p133 lab=ibn}
C {lab_pin.sym} 620 700 0 1 {name=p134 lab=VSS}
T {bias diode and tail: each two strings of eight 0.5u/0.13u
in series: 1 um2 a side cuts the copy's sigma at fast 70 C
from 31% (four 0.3u/0.13u) to 13%; B1's tail sets only its own current. Short units keep their halo threshold,
so the diode sits at 0.16 V there and stays saturated;
units of 0.3u/1u would sit at 50 mV, in triode.} -60 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1300 0 0 {name=M33 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1330 0 1 {name=p135 lab=mirror}
C {lab_pin.sym} 1020 -1270 0 1 {name=p136 lab=left1_1}
C {lab_pin.sym} 980 -1300 0 0 {name=p137 lab=inp}
C {lab_pin.sym} 1020 -1300 0 1 {name=p138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1200 0 0 {name=M34 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1230 0 1 {name=p139 lab=left1_1}
C {lab_pin.sym} 1020 -1170 0 1 {name=p140 lab=left1_2}
C {lab_pin.sym} 980 -1200 0 0 {name=p141 lab=inp}
C {lab_pin.sym} 1020 -1200 0 1 {name=p142 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1100 0 0 {name=M35 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1130 0 1 {name=p143 lab=left1_2}
C {lab_pin.sym} 1020 -1070 0 1 {name=p144 lab=left1_3}
C {lab_pin.sym} 980 -1100 0 0 {name=p145 lab=inp}
C {lab_pin.sym} 1020 -1100 0 1 {name=p146 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1000 0 0 {name=M36 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1030 0 1 {name=p147 lab=left1_3}
C {lab_pin.sym} 1020 -970 0 1 {name=p148 lab=left1_4}
C {lab_pin.sym} 980 -1000 0 0 {name=p149 lab=inp}
C {lab_pin.sym} 1020 -1000 0 1 {name=p150 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -900 0 0 {name=M37 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -930 0 1 {name=p151 lab=left1_4}
C {lab_pin.sym} 1020 -870 0 1 {name=p152 lab=left1_5}
C {lab_pin.sym} 980 -900 0 0 {name=p153 lab=inp}
C {lab_pin.sym} 1020 -900 0 1 {name=p154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -800 0 0 {name=M38 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -830 0 1 {name=p155 lab=left1_5}
C {lab_pin.sym} 1020 -770 0 1 {name=p156 lab=left1_6}
C {lab_pin.sym} 980 -800 0 0 {name=p157 lab=inp}
C {lab_pin.sym} 1020 -800 0 1 {name=p158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -700 0 0 {name=M39 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 1 {name=p159 lab=left1_6}
C {lab_pin.sym} 1020 -670 0 1 {name=p160 lab=left1_7}
C {lab_pin.sym} 980 -700 0 0 {name=p161 lab=inp}
C {lab_pin.sym} 1020 -700 0 1 {name=p162 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -600 0 0 {name=M40 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=p163 lab=left1_7}
C {lab_pin.sym} 1020 -570 0 1 {name=p164 lab=left1_8}
C {lab_pin.sym} 980 -600 0 0 {name=p165 lab=inp}
C {lab_pin.sym} 1020 -600 0 1 {name=p166 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -500 0 0 {name=M41 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=p167 lab=left1_8}
C {lab_pin.sym} 1020 -470 0 1 {name=p168 lab=left1_9}
C {lab_pin.sym} 980 -500 0 0 {name=p169 lab=inp}
C {lab_pin.sym} 1020 -500 0 1 {name=p170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=M42 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=p171 lab=left1_9}
C {lab_pin.sym} 1020 -370 0 1 {name=p172 lab=left1_10}
C {lab_pin.sym} 980 -400 0 0 {name=p173 lab=inp}
C {lab_pin.sym} 1020 -400 0 1 {name=p174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=M43 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=p175 lab=left1_10}
C {lab_pin.sym} 1020 -270 0 1 {name=p176 lab=left1_11}
C {lab_pin.sym} 980 -300 0 0 {name=p177 lab=inp}
C {lab_pin.sym} 1020 -300 0 1 {name=p178 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=M44 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=p179 lab=left1_11}
C {lab_pin.sym} 1020 -170 0 1 {name=p180 lab=tail}
C {lab_pin.sym} 980 -200 0 0 {name=p181 lab=inp}
C {lab_pin.sym} 1020 -200 0 1 {name=p182 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1300 0 0 {name=M45 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -1330 0 1 {name=p183 lab=mirror}
C {lab_pin.sym} 1220 -1270 0 1 {name=p184 lab=left2_1}
C {lab_pin.sym} 1180 -1300 0 0 {name=p185 lab=inp}
C {lab_pin.sym} 1220 -1300 0 1 {name=p186 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1200 0 0 {name=M46 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -1230 0 1 {name=p187 lab=left2_1}
C {lab_pin.sym} 1220 -1170 0 1 {name=p188 lab=left2_2}
C {lab_pin.sym} 1180 -1200 0 0 {name=p189 lab=inp}
C {lab_pin.sym} 1220 -1200 0 1 {name=p190 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1100 0 0 {name=M47 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -1130 0 1 {name=p191 lab=left2_2}
C {lab_pin.sym} 1220 -1070 0 1 {name=p192 lab=left2_3}
C {lab_pin.sym} 1180 -1100 0 0 {name=p193 lab=inp}
C {lab_pin.sym} 1220 -1100 0 1 {name=p194 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1000 0 0 {name=M48 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -1030 0 1 {name=p195 lab=left2_3}
C {lab_pin.sym} 1220 -970 0 1 {name=p196 lab=left2_4}
C {lab_pin.sym} 1180 -1000 0 0 {name=p197 lab=inp}
C {lab_pin.sym} 1220 -1000 0 1 {name=p198 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -900 0 0 {name=M49 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 1 {name=p199 lab=left2_4}
C {lab_pin.sym} 1220 -870 0 1 {name=p200 lab=left2_5}
C {lab_pin.sym} 1180 -900 0 0 {name=p201 lab=inp}
C {lab_pin.sym} 1220 -900 0 1 {name=p202 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -800 0 0 {name=M50 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 1 {name=p203 lab=left2_5}
C {lab_pin.sym} 1220 -770 0 1 {name=p204 lab=left2_6}
C {lab_pin.sym} 1180 -800 0 0 {name=p205 lab=inp}
C {lab_pin.sym} 1220 -800 0 1 {name=p206 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -700 0 0 {name=M51 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 1 {name=p207 lab=left2_6}
C {lab_pin.sym} 1220 -670 0 1 {name=p208 lab=left2_7}
C {lab_pin.sym} 1180 -700 0 0 {name=p209 lab=inp}
C {lab_pin.sym} 1220 -700 0 1 {name=p210 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=M52 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=p211 lab=left2_7}
C {lab_pin.sym} 1220 -570 0 1 {name=p212 lab=left2_8}
C {lab_pin.sym} 1180 -600 0 0 {name=p213 lab=inp}
C {lab_pin.sym} 1220 -600 0 1 {name=p214 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -500 0 0 {name=M53 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=p215 lab=left2_8}
C {lab_pin.sym} 1220 -470 0 1 {name=p216 lab=left2_9}
C {lab_pin.sym} 1180 -500 0 0 {name=p217 lab=inp}
C {lab_pin.sym} 1220 -500 0 1 {name=p218 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=M54 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=p219 lab=left2_9}
C {lab_pin.sym} 1220 -370 0 1 {name=p220 lab=left2_10}
C {lab_pin.sym} 1180 -400 0 0 {name=p221 lab=inp}
C {lab_pin.sym} 1220 -400 0 1 {name=p222 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=M55 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=p223 lab=left2_10}
C {lab_pin.sym} 1220 -270 0 1 {name=p224 lab=left2_11}
C {lab_pin.sym} 1180 -300 0 0 {name=p225 lab=inp}
C {lab_pin.sym} 1220 -300 0 1 {name=p226 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=M56 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=p227 lab=left2_11}
C {lab_pin.sym} 1220 -170 0 1 {name=p228 lab=tail}
C {lab_pin.sym} 1180 -200 0 0 {name=p229 lab=inp}
C {lab_pin.sym} 1220 -200 0 1 {name=p230 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -1300 0 0 {name=M57 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -1330 0 1 {name=p231 lab=out}
C {lab_pin.sym} 1420 -1270 0 1 {name=p232 lab=right1_1}
C {lab_pin.sym} 1380 -1300 0 0 {name=p233 lab=inn}
C {lab_pin.sym} 1420 -1300 0 1 {name=p234 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -1200 0 0 {name=M58 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -1230 0 1 {name=p235 lab=right1_1}
C {lab_pin.sym} 1420 -1170 0 1 {name=p236 lab=right1_2}
C {lab_pin.sym} 1380 -1200 0 0 {name=p237 lab=inn}
C {lab_pin.sym} 1420 -1200 0 1 {name=p238 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -1100 0 0 {name=M59 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -1130 0 1 {name=p239 lab=right1_2}
C {lab_pin.sym} 1420 -1070 0 1 {name=p240 lab=right1_3}
C {lab_pin.sym} 1380 -1100 0 0 {name=p241 lab=inn}
C {lab_pin.sym} 1420 -1100 0 1 {name=p242 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -1000 0 0 {name=M60 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -1030 0 1 {name=p243 lab=right1_3}
C {lab_pin.sym} 1420 -970 0 1 {name=p244 lab=right1_4}
C {lab_pin.sym} 1380 -1000 0 0 {name=p245 lab=inn}
C {lab_pin.sym} 1420 -1000 0 1 {name=p246 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -900 0 0 {name=M61 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -930 0 1 {name=p247 lab=right1_4}
C {lab_pin.sym} 1420 -870 0 1 {name=p248 lab=right1_5}
C {lab_pin.sym} 1380 -900 0 0 {name=p249 lab=inn}
C {lab_pin.sym} 1420 -900 0 1 {name=p250 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -800 0 0 {name=M62 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -830 0 1 {name=p251 lab=right1_5}
C {lab_pin.sym} 1420 -770 0 1 {name=p252 lab=right1_6}
C {lab_pin.sym} 1380 -800 0 0 {name=p253 lab=inn}
C {lab_pin.sym} 1420 -800 0 1 {name=p254 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -700 0 0 {name=M63 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -730 0 1 {name=p255 lab=right1_6}
C {lab_pin.sym} 1420 -670 0 1 {name=p256 lab=right1_7}
C {lab_pin.sym} 1380 -700 0 0 {name=p257 lab=inn}
C {lab_pin.sym} 1420 -700 0 1 {name=p258 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -600 0 0 {name=M64 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=p259 lab=right1_7}
C {lab_pin.sym} 1420 -570 0 1 {name=p260 lab=right1_8}
C {lab_pin.sym} 1380 -600 0 0 {name=p261 lab=inn}
C {lab_pin.sym} 1420 -600 0 1 {name=p262 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -500 0 0 {name=M65 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=p263 lab=right1_8}
C {lab_pin.sym} 1420 -470 0 1 {name=p264 lab=right1_9}
C {lab_pin.sym} 1380 -500 0 0 {name=p265 lab=inn}
C {lab_pin.sym} 1420 -500 0 1 {name=p266 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=M66 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=p267 lab=right1_9}
C {lab_pin.sym} 1420 -370 0 1 {name=p268 lab=right1_10}
C {lab_pin.sym} 1380 -400 0 0 {name=p269 lab=inn}
C {lab_pin.sym} 1420 -400 0 1 {name=p270 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=M67 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=p271 lab=right1_10}
C {lab_pin.sym} 1420 -270 0 1 {name=p272 lab=right1_11}
C {lab_pin.sym} 1380 -300 0 0 {name=p273 lab=inn}
C {lab_pin.sym} 1420 -300 0 1 {name=p274 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=M68 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=p275 lab=right1_11}
C {lab_pin.sym} 1420 -170 0 1 {name=p276 lab=tail}
C {lab_pin.sym} 1380 -200 0 0 {name=p277 lab=inn}
C {lab_pin.sym} 1420 -200 0 1 {name=p278 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1300 0 0 {name=M69 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -1330 0 1 {name=p279 lab=out}
C {lab_pin.sym} 1620 -1270 0 1 {name=p280 lab=right2_1}
C {lab_pin.sym} 1580 -1300 0 0 {name=p281 lab=inn}
C {lab_pin.sym} 1620 -1300 0 1 {name=p282 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1200 0 0 {name=M70 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -1230 0 1 {name=p283 lab=right2_1}
C {lab_pin.sym} 1620 -1170 0 1 {name=p284 lab=right2_2}
C {lab_pin.sym} 1580 -1200 0 0 {name=p285 lab=inn}
C {lab_pin.sym} 1620 -1200 0 1 {name=p286 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1100 0 0 {name=M71 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -1130 0 1 {name=p287 lab=right2_2}
C {lab_pin.sym} 1620 -1070 0 1 {name=p288 lab=right2_3}
C {lab_pin.sym} 1580 -1100 0 0 {name=p289 lab=inn}
C {lab_pin.sym} 1620 -1100 0 1 {name=p290 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1000 0 0 {name=M72 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -1030 0 1 {name=p291 lab=right2_3}
C {lab_pin.sym} 1620 -970 0 1 {name=p292 lab=right2_4}
C {lab_pin.sym} 1580 -1000 0 0 {name=p293 lab=inn}
C {lab_pin.sym} 1620 -1000 0 1 {name=p294 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -900 0 0 {name=M73 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -930 0 1 {name=p295 lab=right2_4}
C {lab_pin.sym} 1620 -870 0 1 {name=p296 lab=right2_5}
C {lab_pin.sym} 1580 -900 0 0 {name=p297 lab=inn}
C {lab_pin.sym} 1620 -900 0 1 {name=p298 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -800 0 0 {name=M74 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -830 0 1 {name=p299 lab=right2_5}
C {lab_pin.sym} 1620 -770 0 1 {name=p300 lab=right2_6}
C {lab_pin.sym} 1580 -800 0 0 {name=p301 lab=inn}
C {lab_pin.sym} 1620 -800 0 1 {name=p302 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -700 0 0 {name=M75 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 1 {name=p303 lab=right2_6}
C {lab_pin.sym} 1620 -670 0 1 {name=p304 lab=right2_7}
C {lab_pin.sym} 1580 -700 0 0 {name=p305 lab=inn}
C {lab_pin.sym} 1620 -700 0 1 {name=p306 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -600 0 0 {name=M76 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 1 {name=p307 lab=right2_7}
C {lab_pin.sym} 1620 -570 0 1 {name=p308 lab=right2_8}
C {lab_pin.sym} 1580 -600 0 0 {name=p309 lab=inn}
C {lab_pin.sym} 1620 -600 0 1 {name=p310 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -500 0 0 {name=M77 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=p311 lab=right2_8}
C {lab_pin.sym} 1620 -470 0 1 {name=p312 lab=right2_9}
C {lab_pin.sym} 1580 -500 0 0 {name=p313 lab=inn}
C {lab_pin.sym} 1620 -500 0 1 {name=p314 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -400 0 0 {name=M78 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=p315 lab=right2_9}
C {lab_pin.sym} 1620 -370 0 1 {name=p316 lab=right2_10}
C {lab_pin.sym} 1580 -400 0 0 {name=p317 lab=inn}
C {lab_pin.sym} 1620 -400 0 1 {name=p318 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=M79 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=p319 lab=right2_10}
C {lab_pin.sym} 1620 -270 0 1 {name=p320 lab=right2_11}
C {lab_pin.sym} 1580 -300 0 0 {name=p321 lab=inn}
C {lab_pin.sym} 1620 -300 0 1 {name=p322 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=M80 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=p323 lab=right2_11}
C {lab_pin.sym} 1620 -170 0 1 {name=p324 lab=tail}
C {lab_pin.sym} 1580 -200 0 0 {name=p325 lab=inn}
C {lab_pin.sym} 1620 -200 0 1 {name=p326 lab=VSS}
T {input pair: two strings a side of twelve 0.6u/0.18u,
in common centroid; 2.6 um2 a side. B1 sits in the loop, so
its 1/f noise reaches out through 1 - H at the 10 Hz cut-off.
The inp gates leak onto the capacitor (0.1 pA at tt), and a
larger pair would leave the 10 mHz mode too little current.
The inn device has Vds = Vgs in the follower, and a long NMOS
has so low a threshold here that it would sit in triode at
fast 70 C. Units of 0.18u keep VGS at 0.27 V (0.17 V, 5.8 UT,
at fast 70 C), with less 1/f noise and leakage an um2 than 0.13u.} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1500 0 0 {name=M81 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -1530 0 1 {name=p327 lab=VDD}
C {lab_pin.sym} 1020 -1470 0 1 {name=p328 lab=mirror}
C {lab_pin.sym} 980 -1500 0 0 {name=p329 lab=mirror}
C {lab_pin.sym} 1020 -1500 0 1 {name=p330 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1500 0 0 {name=M82 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1530 0 1 {name=p331 lab=VDD}
C {lab_pin.sym} 1220 -1470 0 1 {name=p332 lab=mirror}
C {lab_pin.sym} 1180 -1500 0 0 {name=p333 lab=mirror}
C {lab_pin.sym} 1220 -1500 0 1 {name=p334 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -1500 0 0 {name=M83 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -1530 0 1 {name=p335 lab=VDD}
C {lab_pin.sym} 1420 -1470 0 1 {name=p336 lab=out}
C {lab_pin.sym} 1380 -1500 0 0 {name=p337 lab=mirror}
C {lab_pin.sym} 1420 -1500 0 1 {name=p338 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1500 0 0 {name=M84 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1530 0 1 {name=p339 lab=VDD}
C {lab_pin.sym} 1620 -1470 0 1 {name=p340 lab=out}
C {lab_pin.sym} 1580 -1500 0 0 {name=p341 lab=mirror}
C {lab_pin.sym} 1620 -1500 0 1 {name=p342 lab=VDD}
T {mirror: two 2u/10u a side, 40 um2 a side, so that its
1/f noise, referred to the input, stays below the pair's;
W/L 0.4 keeps Vsg at 0.21 V (0.12 V at fast 70 C), and the
mirror pole costs 2 deg of margin.} 1800 -1540 0 0 0.2 0.2 {}
