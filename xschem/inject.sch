v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -360 0 0 {name=p3 lab=IN}
C {iopin.sym} 0 -340 0 0 {name=p4 lab=VPARK}
C {iopin.sym} 0 -320 0 0 {name=p5 lab=VINJH}
C {iopin.sym} 0 -300 0 0 {name=p6 lab=VINJL}
C {ipin.sym} 0 -280 0 0 {name=p7 lab=INJ}
C {ipin.sym} 0 -260 0 0 {name=p8 lab=PARK}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CINJ model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 300 30 0 0 {name=l2 lab=BOT}
T {C_INJ 100 fF, top plate switched} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MSN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 580 0 0 0 {name=l4 lab=GIN}
C {lab_pin.sym} 620 30 0 0 {name=l5 lab=TOP}
C {lab_pin.sym} 620 0 0 0 {name=l6 lab=VSS}
T {IN switch, small, charge balanced by MSP1} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MSP1 l=0.13u w=0.37u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 880 0 0 0 {name=l8 lab=GINB}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=TOP}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=VPARK}
T {well on VPARK, so no VDD well touches IN} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MSN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=VPARK}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=GPK}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=TOP}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=VSS}
T {park switch, same pair} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MSP2 l=0.13u w=0.37u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=VPARK}
C {lab_pin.sym} 1480 0 0 0 {name=l16 lab=GPKB}
C {lab_pin.sym} 1520 -30 0 0 {name=l17 lab=TOP}
C {lab_pin.sym} 1520 0 0 0 {name=l18 lab=VPARK}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l19 lab=VINJH}
C {lab_pin.sym} 1780 0 0 0 {name=l20 lab=BH}
C {lab_pin.sym} 1820 30 0 0 {name=l21 lab=BOT}
C {lab_pin.sym} 1820 0 0 0 {name=l22 lab=VSS}
T {bottom plate to VINJH, VINJH and VINJL from 0.1 V to VDD - 0.2 V} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MBP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=VINJH}
C {lab_pin.sym} 280 200 0 0 {name=l24 lab=BHB}
C {lab_pin.sym} 320 170 0 0 {name=l25 lab=BOT}
C {lab_pin.sym} 320 200 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l27 lab=VINJL}
C {lab_pin.sym} 580 200 0 0 {name=l28 lab=BHB}
C {lab_pin.sym} 620 230 0 0 {name=l29 lab=BOT}
C {lab_pin.sym} 620 200 0 0 {name=l30 lab=VSS}
T {bottom plate to VINJL} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MBP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l31 lab=VINJL}
C {lab_pin.sym} 880 200 0 0 {name=l32 lab=BH}
C {lab_pin.sym} 920 170 0 0 {name=l33 lab=BOT}
C {lab_pin.sym} 920 200 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l35 lab=PARKB}
C {lab_pin.sym} 1180 200 0 0 {name=l36 lab=PARK}
C {lab_pin.sym} 1220 230 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l38 lab=VSS}
T {park input} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l39 lab=PARKB}
C {lab_pin.sym} 1480 200 0 0 {name=l40 lab=PARK}
C {lab_pin.sym} 1520 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1520 200 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MP2A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l43 lab=S2}
C {lab_pin.sym} 1780 200 0 0 {name=l44 lab=PARK}
C {lab_pin.sym} 1820 170 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1820 200 0 0 {name=l46 lab=VDD}
T {IN switch waits for the park switch} 1840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MP2B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l47 lab=ENIN}
C {lab_pin.sym} 280 400 0 0 {name=l48 lab=GPK}
C {lab_pin.sym} 320 370 0 0 {name=l49 lab=S2}
C {lab_pin.sym} 320 400 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MN2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l51 lab=ENIN}
C {lab_pin.sym} 580 400 0 0 {name=l52 lab=PARK}
C {lab_pin.sym} 620 430 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MN2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l55 lab=ENIN}
C {lab_pin.sym} 880 400 0 0 {name=l56 lab=GPK}
C {lab_pin.sym} 920 430 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 920 400 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l59 lab=GINB}
C {lab_pin.sym} 1180 400 0 0 {name=l60 lab=ENIN}
C {lab_pin.sym} 1220 430 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l63 lab=GINB}
C {lab_pin.sym} 1480 400 0 0 {name=l64 lab=ENIN}
C {lab_pin.sym} 1520 370 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1520 400 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l67 lab=GIN}
C {lab_pin.sym} 1780 400 0 0 {name=l68 lab=GINB}
C {lab_pin.sym} 1820 430 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1820 400 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l71 lab=GIN}
C {lab_pin.sym} 280 600 0 0 {name=l72 lab=GINB}
C {lab_pin.sym} 320 570 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 320 600 0 0 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MP5A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l75 lab=S5}
C {lab_pin.sym} 580 600 0 0 {name=l76 lab=PARKB}
C {lab_pin.sym} 620 570 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 620 600 0 0 {name=l78 lab=VDD}
T {park switch waits for the IN switch} 640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MP5B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l79 lab=ENPK}
C {lab_pin.sym} 880 600 0 0 {name=l80 lab=GIN}
C {lab_pin.sym} 920 570 0 0 {name=l81 lab=S5}
C {lab_pin.sym} 920 600 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN5A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l83 lab=ENPK}
C {lab_pin.sym} 1180 600 0 0 {name=l84 lab=PARKB}
C {lab_pin.sym} 1220 630 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MN5B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l87 lab=ENPK}
C {lab_pin.sym} 1480 600 0 0 {name=l88 lab=GIN}
C {lab_pin.sym} 1520 630 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l91 lab=GPKB}
C {lab_pin.sym} 1780 600 0 0 {name=l92 lab=ENPK}
C {lab_pin.sym} 1820 630 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1820 600 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 0 {name=l95 lab=GPKB}
C {lab_pin.sym} 280 800 0 0 {name=l96 lab=ENPK}
C {lab_pin.sym} 320 770 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 320 800 0 0 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l99 lab=GPK}
C {lab_pin.sym} 580 800 0 0 {name=l100 lab=GPKB}
C {lab_pin.sym} 620 830 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 830 0 0 {name=l103 lab=GPK}
C {lab_pin.sym} 880 800 0 0 {name=l104 lab=GPKB}
C {lab_pin.sym} 920 770 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 920 800 0 0 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MND1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l107 lab=D1}
C {lab_pin.sym} 1180 800 0 0 {name=l108 lab=INJ}
C {lab_pin.sym} 1220 830 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l110 lab=VSS}
T {long L for delay} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MPD1 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 0 {name=l111 lab=D1}
C {lab_pin.sym} 1480 800 0 0 {name=l112 lab=INJ}
C {lab_pin.sym} 1520 770 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1520 800 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MND2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l115 lab=D2}
C {lab_pin.sym} 1780 800 0 0 {name=l116 lab=D1}
C {lab_pin.sym} 1820 830 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1820 800 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MPD2 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l119 lab=D2}
C {lab_pin.sym} 280 1000 0 0 {name=l120 lab=D1}
C {lab_pin.sym} 320 970 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 320 1000 0 0 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MND3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l123 lab=D3}
C {lab_pin.sym} 580 1000 0 0 {name=l124 lab=D2}
C {lab_pin.sym} 620 1030 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MPD3 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l127 lab=D3}
C {lab_pin.sym} 880 1000 0 0 {name=l128 lab=D2}
C {lab_pin.sym} 920 970 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 920 1000 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MND4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l131 lab=D4}
C {lab_pin.sym} 1180 1000 0 0 {name=l132 lab=D3}
C {lab_pin.sym} 1220 1030 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 1220 1000 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MPD4 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 0 {name=l135 lab=D4}
C {lab_pin.sym} 1480 1000 0 0 {name=l136 lab=D3}
C {lab_pin.sym} 1520 970 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1520 1000 0 0 {name=l138 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MN8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l139 lab=BHB}
C {lab_pin.sym} 1780 1000 0 0 {name=l140 lab=D4}
C {lab_pin.sym} 1820 1030 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 1820 1000 0 0 {name=l142 lab=VSS}
T {bottom gate drivers} 1840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MP8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1230 0 0 {name=l143 lab=BHB}
C {lab_pin.sym} 280 1200 0 0 {name=l144 lab=D4}
C {lab_pin.sym} 320 1170 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 320 1200 0 0 {name=l146 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MN9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l147 lab=BH}
C {lab_pin.sym} 580 1200 0 0 {name=l148 lab=BHB}
C {lab_pin.sym} 620 1230 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MP9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1230 0 0 {name=l151 lab=BH}
C {lab_pin.sym} 880 1200 0 0 {name=l152 lab=BHB}
C {lab_pin.sym} 920 1170 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 920 1200 0 0 {name=l154 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l155 lab=TOP}
C {lab_pin.sym} 1200 1230 0 0 {name=l156 lab=VSS}
T {wire} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l157 lab=BOT}
C {lab_pin.sym} 1500 1230 0 0 {name=l158 lab=VSS}
T {wire} 1540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1200 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l159 lab=IN}
C {lab_pin.sym} 1800 1230 0 0 {name=l160 lab=VSS}
T {wire} 1840 1240 0 0 0.2 0.2 {}
