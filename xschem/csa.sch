v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=FB}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 200 0 0 {name=p6 lab=POR}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VFB}
C {ipin.sym} -400 280 0 0 {name=p8 lab=VWELL}
C {opin.sym} -400 320 0 0 {name=p9 lab=BOOSTN}
C {ipin.sym} -400 360 0 0 {name=p10 lab=CASN}
C {opin.sym} -400 400 0 0 {name=p11 lab=BOOSTP}
C {ipin.sym} -400 440 0 0 {name=p12 lab=CASP}
C {iopin.sym} -400 480 0 0 {name=p13 lab=IB_CSA}
C {iopin.sym} -400 520 0 0 {name=p14 lab=VBPF}
C {iopin.sym} -400 560 0 0 {name=p15 lab=VBP4}
C {iopin.sym} -400 600 0 0 {name=p16 lab=VBP4F}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.15u w=80u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {input, 1.0 mA, 1 um fingers as in its copies, short L keeps V_GS up at ff 85 C} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.15u w=30u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=CASN}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=D1}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {n cascode, 0.15 mA} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.15u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=S3}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=CASP}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {p cascode, 0.15 mA} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=0.5u w=150u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=VBP4F}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=S3}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
T {load source, 15 x diode, low V_dsat} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP4D l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=VBP4}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=VBP4}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN4 l=1u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VBP4}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MS1 l=2u w=425u ng=85 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=VBPF}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=SPL}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VDD}
T {splitter 0.85 mA, long L, gm under gm1/3} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MS2 l=0.3u w=425u ng=85 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=SPL}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=VBPC}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=D1}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VDD}
T {splitter cascode} 2140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MPD l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=IB_CSA}
C {lab_pin.sym} 620 330 0 0 {name=l43 lab=PDC}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=VDD}
T {IB_CSA diode, 20 uA} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MPDC l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l45 lab=PDC}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=VBPC}
C {lab_pin.sym} 920 330 0 0 {name=l47 lab=IB_CSA}
C {lab_pin.sym} 920 300 0 0 {name=l48 lab=VDD}
T {cascode, same V_DS as MS1} 940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=VBPC}
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=VBPC}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=VDD}
T {cascode gate diode} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MNC l=1u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l53 lab=VBPC}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 1520 330 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 300 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MPN l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1780 300 0 0 {name=l58 lab=VBPF}
C {lab_pin.sym} 1820 330 0 0 {name=l59 lab=VBN}
C {lab_pin.sym} 1820 300 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MND l=1u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l61 lab=VBN}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 2120 330 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2120 300 0 0 {name=l64 lab=VSS}
T {n bias diode, 10 uA} 2140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MDN1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l65 lab=VDP}
C {lab_pin.sym} 2380 300 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 2420 330 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 2420 300 0 0 {name=l68 lab=VSS}
T {1 uA} 2440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 300 0 0 {name=MDP l=1u w=80u ng=160 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 270 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 2680 300 0 0 {name=l70 lab=VDP}
C {lab_pin.sym} 2720 330 0 0 {name=l71 lab=VDP}
C {lab_pin.sym} 2720 300 0 0 {name=l72 lab=VDD}
T {divider, 0.5 um fingers, 1 uA} 2740 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MRNI l=1u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=VDP}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=PRN}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=VDD}
T {25 nA, keeps the replica diode saturated at ff 85 C} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MRPI l=1u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l78 lab=VDP}
C {lab_pin.sym} 320 630 0 0 {name=l79 lab=PRP}
C {lab_pin.sym} 320 600 0 0 {name=l80 lab=VDD}
T {25 nA, as MRNI} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M5A l=0.15u w=7.5u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l81 lab=BOOSTN}
C {lab_pin.sym} 580 600 0 0 {name=l82 lab=G5}
C {lab_pin.sym} 620 630 0 0 {name=l83 lab=S5A}
C {lab_pin.sym} 620 600 0 0 {name=l84 lab=VSS}
T {n booster, 100 uA. M5A to M5E in series give 25 times the gate area for low flicker and keep the V_GS of the 0.15/0.15 unit over corners} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M5L l=2u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 880 600 0 0 {name=l86 lab=VBPF}
C {lab_pin.sym} 920 630 0 0 {name=l87 lab=BOOSTN}
C {lab_pin.sym} 920 600 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CCN model=cap_cmim w=44.6u l=44.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l89 lab=G5}
C {lab_pin.sym} 1200 630 0 0 {name=l90 lab=D1}
T {QFG coupling, 3 pF so that the stack gate leaks through a lower pseudo-resistance} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MRN1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l91 lab=RN1}
C {lab_pin.sym} 1480 600 0 0 {name=l92 lab=PRN}
C {lab_pin.sym} 1520 630 0 0 {name=l93 lab=G5}
C {lab_pin.sym} 1520 600 0 0 {name=l94 lab=VSS}
T {pseudo-resistor, 4 in series} 1540 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MRN2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l95 lab=RN2}
C {lab_pin.sym} 1780 600 0 0 {name=l96 lab=PRN}
C {lab_pin.sym} 1820 630 0 0 {name=l97 lab=RN1}
C {lab_pin.sym} 1820 600 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MRN3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l99 lab=RN3}
C {lab_pin.sym} 2080 600 0 0 {name=l100 lab=PRN}
C {lab_pin.sym} 2120 630 0 0 {name=l101 lab=RN2}
C {lab_pin.sym} 2120 600 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MRN4 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l103 lab=BOOSTN}
C {lab_pin.sym} 2380 600 0 0 {name=l104 lab=PRN}
C {lab_pin.sym} 2420 630 0 0 {name=l105 lab=RN3}
C {lab_pin.sym} 2420 600 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 600 0 0 {name=MSWN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 0 {name=l107 lab=BOOSTN}
C {lab_pin.sym} 2680 600 0 0 {name=l108 lab=POR}
C {lab_pin.sym} 2720 630 0 0 {name=l109 lab=G5}
C {lab_pin.sym} 2720 600 0 0 {name=l110 lab=VSS}
T {reset switch, transmission gate} 2740 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MSWNP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l111 lab=G5}
C {lab_pin.sym} -20 900 0 0 {name=l112 lab=PORB}
C {lab_pin.sym} 20 930 0 0 {name=l113 lab=BOOSTN}
C {lab_pin.sym} 20 900 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M5RA l=0.15u w=0.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l115 lab=SN}
C {lab_pin.sym} 280 900 0 0 {name=l116 lab=SN}
C {lab_pin.sym} 320 930 0 0 {name=l117 lab=R5A}
C {lab_pin.sym} 320 900 0 0 {name=l118 lab=VSS}
T {replica of M5, a tenth of each stage} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=M5RL l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 580 900 0 0 {name=l120 lab=VBPF}
C {lab_pin.sym} 620 930 0 0 {name=l121 lab=SN}
C {lab_pin.sym} 620 900 0 0 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MRNR l=20u w=30u ng=200 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l123 lab=PRN}
C {lab_pin.sym} 880 900 0 0 {name=l124 lab=PRN}
C {lab_pin.sym} 920 930 0 0 {name=l125 lab=SN}
C {lab_pin.sym} 920 900 0 0 {name=l126 lab=VSS}
T {200 x pseudo-resistor, same fingers} 940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M6 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l128 lab=G6}
C {lab_pin.sym} 1220 930 0 0 {name=l129 lab=BOOSTP}
C {lab_pin.sym} 1220 900 0 0 {name=l130 lab=VDD}
T {p booster, 10 uA} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=M6L l=1u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l131 lab=BOOSTP}
C {lab_pin.sym} 1480 900 0 0 {name=l132 lab=VBN}
C {lab_pin.sym} 1520 930 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 1520 900 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 900 0 0 {name=CCP model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 870 0 0 {name=l135 lab=G6}
C {lab_pin.sym} 1800 930 0 0 {name=l136 lab=S3}
T {QFG coupling, 1.25 pF centres the corner on 0.5 to 5 kHz} 1840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MRP1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l137 lab=RP1}
C {lab_pin.sym} 2080 900 0 0 {name=l138 lab=PRP}
C {lab_pin.sym} 2120 930 0 0 {name=l139 lab=G6}
C {lab_pin.sym} 2120 900 0 0 {name=l140 lab=VSS}
T {pseudo-resistor, 4 in series} 2140 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MRP2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l141 lab=RP2}
C {lab_pin.sym} 2380 900 0 0 {name=l142 lab=PRP}
C {lab_pin.sym} 2420 930 0 0 {name=l143 lab=RP1}
C {lab_pin.sym} 2420 900 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 900 0 0 {name=MRP3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 870 0 0 {name=l145 lab=RP3}
C {lab_pin.sym} 2680 900 0 0 {name=l146 lab=PRP}
C {lab_pin.sym} 2720 930 0 0 {name=l147 lab=RP2}
C {lab_pin.sym} 2720 900 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MRP4 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l149 lab=BOOSTP}
C {lab_pin.sym} -20 1200 0 0 {name=l150 lab=PRP}
C {lab_pin.sym} 20 1230 0 0 {name=l151 lab=RP3}
C {lab_pin.sym} 20 1200 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MSWPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l153 lab=BOOSTP}
C {lab_pin.sym} 280 1200 0 0 {name=l154 lab=POR}
C {lab_pin.sym} 320 1230 0 0 {name=l155 lab=G6}
C {lab_pin.sym} 320 1200 0 0 {name=l156 lab=VSS}
T {reset switch, n only to keep well leakage off G6} 340 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M6R l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 580 1200 0 0 {name=l158 lab=SP}
C {lab_pin.sym} 620 1230 0 0 {name=l159 lab=SP}
C {lab_pin.sym} 620 1200 0 0 {name=l160 lab=VDD}
T {replica of M6} 640 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=M6RL l=1u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l161 lab=SP}
C {lab_pin.sym} 880 1200 0 0 {name=l162 lab=VBN}
C {lab_pin.sym} 920 1230 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 920 1200 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MRPR l=20u w=48u ng=320 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l165 lab=PRP}
C {lab_pin.sym} 1180 1200 0 0 {name=l166 lab=PRP}
C {lab_pin.sym} 1220 1230 0 0 {name=l167 lab=SP}
C {lab_pin.sym} 1220 1200 0 0 {name=l168 lab=VSS}
T {320 x pseudo-resistor, same fingers} 1240 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 1480 1200 0 0 {name=l170 lab=POR}
C {lab_pin.sym} 1520 1230 0 0 {name=l171 lab=PORB}
C {lab_pin.sym} 1520 1200 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l173 lab=PORB}
C {lab_pin.sym} 1780 1200 0 0 {name=l174 lab=POR}
C {lab_pin.sym} 1820 1230 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1820 1200 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 1200 0 0 {name=CF model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l177 lab=FB}
C {lab_pin.sym} 2100 1230 0 0 {name=l178 lab=OUT}
T {C_F 500 fF} 2140 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MF l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l179 lab=FB}
C {lab_pin.sym} 2380 1200 0 0 {name=l180 lab=VFB}
C {lab_pin.sym} 2420 1230 0 0 {name=l181 lab=OUT}
C {lab_pin.sym} 2420 1200 0 0 {name=l182 lab=VWELL}
T {R_F of 37 MOhm at fast, 0.15 um wide to keep the channel capacitance small, M_PZ units equal} 2440 1130 0 0 0.2 0.2 {}
T {booster load, 100 uA} 940 530 0 0 0.2 0.2 {}
T {rest of the M5 stack} 40 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M5B l=0.15u w=7.5u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l195 lab=S5A}
C {lab_pin.sym} -20 1800 0 0 {name=l196 lab=G5}
C {lab_pin.sym} 20 1830 0 0 {name=l197 lab=S5B}
C {lab_pin.sym} 20 1800 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=M5C l=0.15u w=7.5u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l199 lab=S5B}
C {lab_pin.sym} 280 1800 0 0 {name=l200 lab=G5}
C {lab_pin.sym} 320 1830 0 0 {name=l201 lab=S5C}
C {lab_pin.sym} 320 1800 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=M5D l=0.15u w=7.5u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l203 lab=S5C}
C {lab_pin.sym} 580 1800 0 0 {name=l204 lab=G5}
C {lab_pin.sym} 620 1830 0 0 {name=l205 lab=S5D}
C {lab_pin.sym} 620 1800 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=M5E l=0.15u w=7.5u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l207 lab=S5D}
C {lab_pin.sym} 880 1800 0 0 {name=l208 lab=G5}
C {lab_pin.sym} 920 1830 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 920 1800 0 0 {name=l210 lab=VSS}
T {rest of the replica stack} 1540 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=M5RB l=0.15u w=0.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=l211 lab=R5A}
C {lab_pin.sym} 1480 1800 0 0 {name=l212 lab=SN}
C {lab_pin.sym} 1520 1830 0 0 {name=l213 lab=R5B}
C {lab_pin.sym} 1520 1800 0 0 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=M5RC l=0.15u w=0.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l215 lab=R5B}
C {lab_pin.sym} 1780 1800 0 0 {name=l216 lab=SN}
C {lab_pin.sym} 1820 1830 0 0 {name=l217 lab=R5C}
C {lab_pin.sym} 1820 1800 0 0 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=M5RD l=0.15u w=0.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 0 {name=l219 lab=R5C}
C {lab_pin.sym} 2080 1800 0 0 {name=l220 lab=SN}
C {lab_pin.sym} 2120 1830 0 0 {name=l221 lab=R5D}
C {lab_pin.sym} 2120 1800 0 0 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=M5RE l=0.15u w=0.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 0 {name=l223 lab=R5D}
C {lab_pin.sym} 2380 1800 0 0 {name=l224 lab=SN}
C {lab_pin.sym} 2420 1830 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 2420 1800 0 0 {name=l226 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=CBN model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l227 lab=BOOSTN}
C {lab_pin.sym} 0 2130 0 0 {name=l228 lab=VSS}
T {100 fF, n booster pole for 60 degrees at tt} 40 2030 0 0 0.2 0.2 {}
