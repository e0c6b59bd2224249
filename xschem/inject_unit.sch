v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=IN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VPARK}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VINJH}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VINJL}
C {ipin.sym} -400 240 0 0 {name=p7 lab=INJ}
C {ipin.sym} -400 280 0 0 {name=p8 lab=PARK}
C {ipin.sym} -400 320 0 0 {name=p9 lab=POR}
T {capacitor and top-plate switches} 0 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CINJ model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=BOT}
T {C_INJ, 100 fF with 1.5 fF/um2 and its rim} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MSN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=GIN}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=TOP}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=VSS}
T {to IN, minimum, so off it adds little to IN} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MSP1 l=0.13u w=0.37u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=GINB}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=TOP}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=VPARK}
T {0.37 um balances the nMOS charge, well on VPARK so no VDD well touches IN} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MSN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l11 lab=VPARK}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=GPK}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=TOP}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=VSS}
T {to VPARK, same pair} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MSP2 l=0.13u w=0.37u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VPARK}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=GPKB}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=TOP}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=VPARK}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 lab=TOP}
C {lab_pin.sym} 1500 30 0 0 {name=l20 lab=VSS}
T {top-plate wire} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l21 lab=IN}
C {lab_pin.sym} 1800 30 0 0 {name=l22 lab=VSS}
T {share of the IN line} 1840 40 0 0 0.2 0.2 {}
T {bottom-plate switches} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=VINJH}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=BH}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=BOT}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=VSS}
T {to VINJH, settles 100 fF well within 1 ns} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MBP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l27 lab=VINJH}
C {lab_pin.sym} 280 300 0 0 {name=l28 lab=BHB}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=BOT}
C {lab_pin.sym} 320 300 0 0 {name=l30 lab=VDD}
T {pMOS twice as wide, the pins span 0.1 V to VDD - 0.2 V} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l31 lab=VINJL}
C {lab_pin.sym} 580 300 0 0 {name=l32 lab=BHB}
C {lab_pin.sym} 620 330 0 0 {name=l33 lab=BOT}
C {lab_pin.sym} 620 300 0 0 {name=l34 lab=VSS}
T {to VINJL, same pair} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MBP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l35 lab=VINJL}
C {lab_pin.sym} 880 300 0 0 {name=l36 lab=BH}
C {lab_pin.sym} 920 270 0 0 {name=l37 lab=BOT}
C {lab_pin.sym} 920 300 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l39 lab=BOT}
C {lab_pin.sym} 1200 330 0 0 {name=l40 lab=VSS}
T {bottom-plate wire} 1240 340 0 0 0.2 0.2 {}
T {top-plate drive, break before make} 0 460 0 0 0.3 0.3 {}
T {The IN switch closes only once the park switch is off, and the park switch only once the IN switch is off. POR counts as PARK, so the top plate is parked from power-up whatever the pin does.} 0 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPN1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l41 lab=SN}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=POR}
C {lab_pin.sym} 20 570 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=VDD}
T {NOR of PARK and POR, series pMOS doubled. The POR device sits at VDD, where its channel never swings, so PARK edges do not couple into POR.} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l45 lab=PARKB}
C {lab_pin.sym} 280 600 0 0 {name=l46 lab=PARK}
C {lab_pin.sym} 320 570 0 0 {name=l47 lab=SN}
C {lab_pin.sym} 320 600 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l49 lab=PARKB}
C {lab_pin.sym} 580 600 0 0 {name=l50 lab=PARK}
C {lab_pin.sym} 620 630 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MNN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l53 lab=PARKB}
C {lab_pin.sym} 880 600 0 0 {name=l54 lab=POR}
C {lab_pin.sym} 920 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP2A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l57 lab=S2}
C {lab_pin.sym} -20 800 0 0 {name=l58 lab=POR}
C {lab_pin.sym} 20 770 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l60 lab=VDD}
T {NOR of PARK, POR and the park gate, POR device at VDD again} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MP2C l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 0 {name=l61 lab=S3}
C {lab_pin.sym} 280 800 0 0 {name=l62 lab=PARK}
C {lab_pin.sym} 320 770 0 0 {name=l63 lab=S2}
C {lab_pin.sym} 320 800 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MP2B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l65 lab=ENIN}
C {lab_pin.sym} 580 800 0 0 {name=l66 lab=GPK}
C {lab_pin.sym} 620 770 0 0 {name=l67 lab=S3}
C {lab_pin.sym} 620 800 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MN2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l69 lab=ENIN}
C {lab_pin.sym} 880 800 0 0 {name=l70 lab=PARK}
C {lab_pin.sym} 920 830 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 920 800 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MN2C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l73 lab=ENIN}
C {lab_pin.sym} 1180 800 0 0 {name=l74 lab=POR}
C {lab_pin.sym} 1220 830 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MN2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l77 lab=ENIN}
C {lab_pin.sym} 1480 800 0 0 {name=l78 lab=GPK}
C {lab_pin.sym} 1520 830 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1520 800 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l81 lab=GINB}
C {lab_pin.sym} 1780 800 0 0 {name=l82 lab=ENIN}
C {lab_pin.sym} 1820 830 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1820 800 0 0 {name=l84 lab=VSS}
T {IN switch gates} 1840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 830 0 0 {name=l85 lab=GINB}
C {lab_pin.sym} 2080 800 0 0 {name=l86 lab=ENIN}
C {lab_pin.sym} 2120 770 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 2120 800 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l89 lab=GIN}
C {lab_pin.sym} 2380 800 0 0 {name=l90 lab=GINB}
C {lab_pin.sym} 2420 830 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2420 800 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 800 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 830 0 0 {name=l93 lab=GIN}
C {lab_pin.sym} 2680 800 0 0 {name=l94 lab=GINB}
C {lab_pin.sym} 2720 770 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 2720 800 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP5A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l97 lab=S5}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=PARKB}
C {lab_pin.sym} 20 970 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l100 lab=VDD}
T {NOR of PARKB and the IN gate} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MP5B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l101 lab=ENPK}
C {lab_pin.sym} 280 1000 0 0 {name=l102 lab=GIN}
C {lab_pin.sym} 320 970 0 0 {name=l103 lab=S5}
C {lab_pin.sym} 320 1000 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MN5A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l105 lab=ENPK}
C {lab_pin.sym} 580 1000 0 0 {name=l106 lab=PARKB}
C {lab_pin.sym} 620 1030 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MN5B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l109 lab=ENPK}
C {lab_pin.sym} 880 1000 0 0 {name=l110 lab=GIN}
C {lab_pin.sym} 920 1030 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 920 1000 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l113 lab=GPKB}
C {lab_pin.sym} 1180 1000 0 0 {name=l114 lab=ENPK}
C {lab_pin.sym} 1220 1030 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1220 1000 0 0 {name=l116 lab=VSS}
T {park switch gates} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 0 {name=l117 lab=GPKB}
C {lab_pin.sym} 1480 1000 0 0 {name=l118 lab=ENPK}
C {lab_pin.sym} 1520 970 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 1520 1000 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l121 lab=GPK}
C {lab_pin.sym} 1780 1000 0 0 {name=l122 lab=GPKB}
C {lab_pin.sym} 1820 1030 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1820 1000 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 0 {name=l125 lab=GPK}
C {lab_pin.sym} 2080 1000 0 0 {name=l126 lab=GPKB}
C {lab_pin.sym} 2120 970 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 2120 1000 0 0 {name=l128 lab=VDD}
T {bottom-plate drive, delayed} 0 1360 0 0 0.3 0.3 {}
T {Four inverters of L = 1 um hold the bottom plate back, so a reset that raises PARK and drops INJ at once takes the top plate off IN first.} 0 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MND1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l129 lab=D1}
C {lab_pin.sym} -20 1500 0 0 {name=l130 lab=INJ}
C {lab_pin.sym} 20 1530 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=l132 lab=VSS}
T {long L for delay} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MPD1 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 0 {name=l133 lab=D1}
C {lab_pin.sym} 280 1500 0 0 {name=l134 lab=INJ}
C {lab_pin.sym} 320 1470 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 320 1500 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MND2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l137 lab=D2}
C {lab_pin.sym} 580 1500 0 0 {name=l138 lab=D1}
C {lab_pin.sym} 620 1530 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 620 1500 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=MPD2 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 0 {name=l141 lab=D2}
C {lab_pin.sym} 880 1500 0 0 {name=l142 lab=D1}
C {lab_pin.sym} 920 1470 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 920 1500 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MND3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l145 lab=D3}
C {lab_pin.sym} 1180 1500 0 0 {name=l146 lab=D2}
C {lab_pin.sym} 1220 1530 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1220 1500 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MPD3 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 0 {name=l149 lab=D3}
C {lab_pin.sym} 1480 1500 0 0 {name=l150 lab=D2}
C {lab_pin.sym} 1520 1470 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 1520 1500 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MND4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l153 lab=D4}
C {lab_pin.sym} 1780 1500 0 0 {name=l154 lab=D3}
C {lab_pin.sym} 1820 1530 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1820 1500 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1500 0 0 {name=MPD4 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 0 {name=l157 lab=D4}
C {lab_pin.sym} 2080 1500 0 0 {name=l158 lab=D3}
C {lab_pin.sym} 2120 1470 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 2120 1500 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MN8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l161 lab=BHB}
C {lab_pin.sym} -20 1700 0 0 {name=l162 lab=D4}
C {lab_pin.sym} 20 1730 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 20 1700 0 0 {name=l164 lab=VSS}
T {switch drivers, sharp edges on the bottom-plate gates} 40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1700 0 0 {name=MP8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1730 0 0 {name=l165 lab=BHB}
C {lab_pin.sym} 280 1700 0 0 {name=l166 lab=D4}
C {lab_pin.sym} 320 1670 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 320 1700 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1700 0 0 {name=MN9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1670 0 0 {name=l169 lab=BH}
C {lab_pin.sym} 580 1700 0 0 {name=l170 lab=BHB}
C {lab_pin.sym} 620 1730 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 620 1700 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1700 0 0 {name=MP9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1730 0 0 {name=l173 lab=BH}
C {lab_pin.sym} 880 1700 0 0 {name=l174 lab=BHB}
C {lab_pin.sym} 920 1670 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 920 1700 0 0 {name=l176 lab=VDD}
