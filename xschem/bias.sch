v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 80 0 0 {name=p3 lab=POR}
C {opin.sym} -400 120 0 0 {name=p4 lab=VIN_REF}
C {opin.sym} -400 160 0 0 {name=p5 lab=VREF2}
C {opin.sym} -400 200 0 0 {name=p6 lab=VPARK}
C {opin.sym} -400 240 0 0 {name=p7 lab=VFB}
C {opin.sym} -400 280 0 0 {name=p8 lab=VWELL}
C {iopin.sym} -400 320 0 0 {name=p9 lab=IB_CSA}
C {iopin.sym} -400 360 0 0 {name=p10 lab=IB_DIFF}
C {iopin.sym} -400 400 0 0 {name=p11 lab=IB_BT1}
C {iopin.sym} -400 440 0 0 {name=p12 lab=IB_BT2}
C {iopin.sym} -400 480 0 0 {name=p13 lab=IB_FAST}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=NB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {core, 10 uA} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=NA}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=RS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {4 x MN1} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RS w=1e-6 l=29u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=RS}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=VSS}
T {sets g_m of MN2} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP1 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=NA}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=NA}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=NA}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=NB}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MSU1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=SU}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=VDD}
T {weak pull-up} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MSU2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 lab=SU}
C {lab_pin.sym} 1780 0 0 0 {name=l24 lab=NB}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MSU3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l27 lab=NA}
C {lab_pin.sym} 2080 0 0 0 {name=l28 lab=SU}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l30 lab=VSS}
T {kick} 2140 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPB l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l32 lab=NA}
C {lab_pin.sym} 2420 30 0 0 {name=l33 lab=VBNC}
C {lab_pin.sym} 2420 0 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MNBC l=1u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l35 lab=VBNC}
C {lab_pin.sym} 2680 0 0 0 {name=l36 lab=VBNC}
C {lab_pin.sym} 2720 30 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 2720 0 0 0 {name=l38 lab=VSS}
T {cascode gate diode} 2740 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPCN l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l40 lab=NAF}
C {lab_pin.sym} 20 330 0 0 {name=l41 lab=VCNR}
C {lab_pin.sym} 20 300 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN5R l=0.15u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l43 lab=VCNR}
C {lab_pin.sym} 280 300 0 0 {name=l44 lab=VCNR}
C {lab_pin.sym} 320 330 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l46 lab=VSS}
T {copy of M5} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MKCSA1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l47 lab=IB_CSA}
C {lab_pin.sym} 580 300 0 0 {name=l48 lab=VBNC}
C {lab_pin.sym} 620 330 0 0 {name=l49 lab=KCSA1}
C {lab_pin.sym} 620 300 0 0 {name=l50 lab=VSS}
T {IB_CSA, 2 units} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MSCSA1 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l51 lab=KCSA1}
C {lab_pin.sym} 880 300 0 0 {name=l52 lab=NBF}
C {lab_pin.sym} 920 330 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 920 300 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MKCSA2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l55 lab=IB_CSA}
C {lab_pin.sym} 1180 300 0 0 {name=l56 lab=VBNC}
C {lab_pin.sym} 1220 330 0 0 {name=l57 lab=KCSA2}
C {lab_pin.sym} 1220 300 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MSCSA2 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l59 lab=KCSA2}
C {lab_pin.sym} 1480 300 0 0 {name=l60 lab=NBF}
C {lab_pin.sym} 1520 330 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1520 300 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MKR l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l63 lab=IBR}
C {lab_pin.sym} 1780 300 0 0 {name=l64 lab=VBNC}
C {lab_pin.sym} 1820 330 0 0 {name=l65 lab=KR}
C {lab_pin.sym} 1820 300 0 0 {name=l66 lab=VSS}
T {copy of the IB_CSA path at half size} 1840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MSR l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l67 lab=KR}
C {lab_pin.sym} 2080 300 0 0 {name=l68 lab=NBF}
C {lab_pin.sym} 2120 330 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 2120 300 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MKRC l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l71 lab=VBPCR}
C {lab_pin.sym} 2380 300 0 0 {name=l72 lab=VBNC}
C {lab_pin.sym} 2420 330 0 0 {name=l73 lab=KRC}
C {lab_pin.sym} 2420 300 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=MSRC l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 270 0 0 {name=l75 lab=KRC}
C {lab_pin.sym} 2680 300 0 0 {name=l76 lab=NBF}
C {lab_pin.sym} 2720 330 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 2720 300 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPDR l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l80 lab=IBR}
C {lab_pin.sym} 20 630 0 0 {name=l81 lab=PDCR}
C {lab_pin.sym} 20 600 0 0 {name=l82 lab=VDD}
T {copy of MPD} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPDCR l=0.3u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l83 lab=PDCR}
C {lab_pin.sym} 280 600 0 0 {name=l84 lab=VBPCR}
C {lab_pin.sym} 320 630 0 0 {name=l85 lab=IBR}
C {lab_pin.sym} 320 600 0 0 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPCR l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l88 lab=VBPCR}
C {lab_pin.sym} 620 630 0 0 {name=l89 lab=VBPCR}
C {lab_pin.sym} 620 600 0 0 {name=l90 lab=VDD}
T {copy of MPC} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MKDIFF l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l91 lab=IB_DIFF}
C {lab_pin.sym} 880 600 0 0 {name=l92 lab=VBNC}
C {lab_pin.sym} 920 630 0 0 {name=l93 lab=KDIFF}
C {lab_pin.sym} 920 600 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MSDIFF l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l95 lab=KDIFF}
C {lab_pin.sym} 1180 600 0 0 {name=l96 lab=NBF}
C {lab_pin.sym} 1220 630 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MKBT1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l99 lab=IB_BT1}
C {lab_pin.sym} 1480 600 0 0 {name=l100 lab=VBNC}
C {lab_pin.sym} 1520 630 0 0 {name=l101 lab=KBT1}
C {lab_pin.sym} 1520 600 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MSBT1 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l103 lab=KBT1}
C {lab_pin.sym} 1780 600 0 0 {name=l104 lab=NBF}
C {lab_pin.sym} 1820 630 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 1820 600 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MKBT2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l107 lab=IB_BT2}
C {lab_pin.sym} 2080 600 0 0 {name=l108 lab=VBNC}
C {lab_pin.sym} 2120 630 0 0 {name=l109 lab=KBT2}
C {lab_pin.sym} 2120 600 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MSBT2 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l111 lab=KBT2}
C {lab_pin.sym} 2380 600 0 0 {name=l112 lab=NBF}
C {lab_pin.sym} 2420 630 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 2420 600 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 600 0 0 {name=MKFAST l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 0 {name=l115 lab=IB_FAST}
C {lab_pin.sym} 2680 600 0 0 {name=l116 lab=VBNC}
C {lab_pin.sym} 2720 630 0 0 {name=l117 lab=KFAST}
C {lab_pin.sym} 2720 600 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MSFAST l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l119 lab=KFAST}
C {lab_pin.sym} -20 900 0 0 {name=l120 lab=NBF}
C {lab_pin.sym} 20 930 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MPLA1 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 280 900 0 0 {name=l124 lab=IBRF}
C {lab_pin.sym} 320 930 0 0 {name=l125 lab=SLA1}
C {lab_pin.sym} 320 900 0 0 {name=l126 lab=VDD}
T {VIN_REF, 4 x 12.5 uA, copies of MS1 fingers} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MPLCA1 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l127 lab=SLA1}
C {lab_pin.sym} 580 900 0 0 {name=l128 lab=VBPCR}
C {lab_pin.sym} 620 930 0 0 {name=l129 lab=VIN_REF}
C {lab_pin.sym} 620 900 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MR2A l=0.15u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l131 lab=VIN_REF}
C {lab_pin.sym} 880 900 0 0 {name=l132 lab=VCNR}
C {lab_pin.sym} 920 930 0 0 {name=l133 lab=DRA}
C {lab_pin.sym} 920 900 0 0 {name=l134 lab=VSS}
T {copy of M2, 4 fingers} 940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MR1A l=0.15u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l135 lab=DRA}
C {lab_pin.sym} 1180 900 0 0 {name=l136 lab=VIN_REF}
C {lab_pin.sym} 1220 930 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l138 lab=VSS}
T {copy of M1, 4 fingers, quieter reference} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MPLP1 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 1480 900 0 0 {name=l140 lab=IBRF}
C {lab_pin.sym} 1520 930 0 0 {name=l141 lab=SLP1}
C {lab_pin.sym} 1520 900 0 0 {name=l142 lab=VDD}
T {VPARK, 50 uA, 0.5 mS} 1540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MPLCP1 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l143 lab=SLP1}
C {lab_pin.sym} 1780 900 0 0 {name=l144 lab=VBPCR}
C {lab_pin.sym} 1820 930 0 0 {name=l145 lab=VPARK}
C {lab_pin.sym} 1820 900 0 0 {name=l146 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=MPLP2 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 2080 900 0 0 {name=l148 lab=IBRF}
C {lab_pin.sym} 2120 930 0 0 {name=l149 lab=SLP2}
C {lab_pin.sym} 2120 900 0 0 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=MPLCP2 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l151 lab=SLP2}
C {lab_pin.sym} 2380 900 0 0 {name=l152 lab=VBPCR}
C {lab_pin.sym} 2420 930 0 0 {name=l153 lab=VPARK}
C {lab_pin.sym} 2420 900 0 0 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 900 0 0 {name=MPLP3 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 870 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 2680 900 0 0 {name=l156 lab=IBRF}
C {lab_pin.sym} 2720 930 0 0 {name=l157 lab=SLP3}
C {lab_pin.sym} 2720 900 0 0 {name=l158 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPLCP3 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l159 lab=SLP3}
C {lab_pin.sym} -20 1200 0 0 {name=l160 lab=VBPCR}
C {lab_pin.sym} 20 1230 0 0 {name=l161 lab=VPARK}
C {lab_pin.sym} 20 1200 0 0 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MPLP4 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 280 1200 0 0 {name=l164 lab=IBRF}
C {lab_pin.sym} 320 1230 0 0 {name=l165 lab=SLP4}
C {lab_pin.sym} 320 1200 0 0 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MPLCP4 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l167 lab=SLP4}
C {lab_pin.sym} 580 1200 0 0 {name=l168 lab=VBPCR}
C {lab_pin.sym} 620 1230 0 0 {name=l169 lab=VPARK}
C {lab_pin.sym} 620 1200 0 0 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MR2P l=0.15u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l171 lab=VPARK}
C {lab_pin.sym} 880 1200 0 0 {name=l172 lab=VCNR}
C {lab_pin.sym} 920 1230 0 0 {name=l173 lab=DRP}
C {lab_pin.sym} 920 1200 0 0 {name=l174 lab=VSS}
T {copy of M2} 940 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MR1P l=0.15u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l175 lab=DRP}
C {lab_pin.sym} 1180 1200 0 0 {name=l176 lab=VPARK}
C {lab_pin.sym} 1220 1230 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 1220 1200 0 0 {name=l178 lab=VSS}
T {copy of M1} 1240 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MPLW1 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 1480 1200 0 0 {name=l180 lab=IBRF}
C {lab_pin.sym} 1520 1230 0 0 {name=l181 lab=SLW1}
C {lab_pin.sym} 1520 1200 0 0 {name=l182 lab=VDD}
T {VWELL, 12.5 uA} 1540 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MPLCW1 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l183 lab=SLW1}
C {lab_pin.sym} 1780 1200 0 0 {name=l184 lab=VBPCR}
C {lab_pin.sym} 1820 1230 0 0 {name=l185 lab=VWELL}
C {lab_pin.sym} 1820 1200 0 0 {name=l186 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MR2W l=0.15u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l187 lab=VWELL}
C {lab_pin.sym} 2080 1200 0 0 {name=l188 lab=VCNR}
C {lab_pin.sym} 2120 1230 0 0 {name=l189 lab=DRW}
C {lab_pin.sym} 2120 1200 0 0 {name=l190 lab=VSS}
T {copy of M2} 2140 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MR1W l=0.15u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l191 lab=DRW}
C {lab_pin.sym} 2380 1200 0 0 {name=l192 lab=VWELL}
C {lab_pin.sym} 2420 1230 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 2420 1200 0 0 {name=l194 lab=VSS}
T {copy of M1} 2440 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1200 0 0 {name=MPLT1 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1170 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 2680 1200 0 0 {name=l196 lab=IBRF}
C {lab_pin.sym} 2720 1230 0 0 {name=l197 lab=SLT1}
C {lab_pin.sym} 2720 1200 0 0 {name=l198 lab=VDD}
T {VREF2 leg, 4 x 12.5 uA} 2740 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPLCT1 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l199 lab=SLT1}
C {lab_pin.sym} -20 1500 0 0 {name=l200 lab=VBPCR}
C {lab_pin.sym} 20 1530 0 0 {name=l201 lab=T2}
C {lab_pin.sym} 20 1500 0 0 {name=l202 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=MR2T l=0.15u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l203 lab=T2}
C {lab_pin.sym} 280 1500 0 0 {name=l204 lab=VCNR}
C {lab_pin.sym} 320 1530 0 0 {name=l205 lab=DRT}
C {lab_pin.sym} 320 1500 0 0 {name=l206 lab=VSS}
T {copy of M2, 4 fingers} 340 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MR1T l=0.15u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l207 lab=DRT}
C {lab_pin.sym} 580 1500 0 0 {name=l208 lab=T2}
C {lab_pin.sym} 620 1530 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 620 1500 0 0 {name=l210 lab=VSS}
T {copy of M1, 4 fingers, low flicker} 640 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1500 0 0 {name=R2 w=1e-6 l=63u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1470 0 0 {name=l211 lab=T2}
C {lab_pin.sym} 900 1530 0 0 {name=l212 lab=VREF2}
T {0.18 V at 10 uA} 940 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MKR2 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l213 lab=VREF2}
C {lab_pin.sym} 1180 1500 0 0 {name=l214 lab=NBF}
C {lab_pin.sym} 1220 1530 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1220 1500 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MPR2 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 1480 1500 0 0 {name=l218 lab=NAF}
C {lab_pin.sym} 1520 1530 0 0 {name=l219 lab=T2}
C {lab_pin.sym} 1520 1500 0 0 {name=l220 lab=VDD}
T {R2 current} 1540 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1500 0 0 {name=CPARK model=cap_cmim w=36.4u l=36.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1470 0 0 {name=l221 lab=VPARK}
C {lab_pin.sym} 1800 1530 0 0 {name=l222 lab=VSS}
T {2 pF} 1840 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1500 0 0 {name=CWELL model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 0 {name=l223 lab=VWELL}
C {lab_pin.sym} 2100 1530 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 1500 0 0 {name=CREF2 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1470 0 0 {name=l225 lab=VREF2}
C {lab_pin.sym} 2400 1530 0 0 {name=l226 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2700 1500 0 0 {name=CFB model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 1470 0 0 {name=l227 lab=VFB}
C {lab_pin.sym} 2700 1530 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MFR l=20u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l229 lab=VWELL}
C {lab_pin.sym} -20 1800 0 0 {name=l230 lab=VFB}
C {lab_pin.sym} 20 1830 0 0 {name=l231 lab=VFB}
C {lab_pin.sym} 20 1800 0 0 {name=l232 lab=VWELL}
T {copies of M_F as fingers} 40 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=MFA l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 280 1800 0 0 {name=l234 lab=NAF}
C {lab_pin.sym} 320 1830 0 0 {name=l235 lab=FA}
C {lab_pin.sym} 320 1800 0 0 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MFAD l=1u w=10u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l237 lab=FA}
C {lab_pin.sym} 580 1800 0 0 {name=l238 lab=FA}
C {lab_pin.sym} 620 1830 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 620 1800 0 0 {name=l240 lab=VSS}
T {divide by 20, 0.5 um fingers} 640 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MFB l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l241 lab=FB1}
C {lab_pin.sym} 880 1800 0 0 {name=l242 lab=FA}
C {lab_pin.sym} 920 1830 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 920 1800 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MFBD l=1u w=10u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 1180 1800 0 0 {name=l246 lab=FB1}
C {lab_pin.sym} 1220 1830 0 0 {name=l247 lab=FB1}
C {lab_pin.sym} 1220 1800 0 0 {name=l248 lab=VDD}
T {divide by 20} 1240 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=MFC l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 1480 1800 0 0 {name=l250 lab=FB1}
C {lab_pin.sym} 1520 1830 0 0 {name=l251 lab=FC}
C {lab_pin.sym} 1520 1800 0 0 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=MFCD l=1u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l253 lab=FC}
C {lab_pin.sym} 1780 1800 0 0 {name=l254 lab=FC}
C {lab_pin.sym} 1820 1830 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 1820 1800 0 0 {name=l256 lab=VSS}
T {divide by 4} 1840 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=MFI l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 0 {name=l257 lab=VFB}
C {lab_pin.sym} 2080 1800 0 0 {name=l258 lab=FC}
C {lab_pin.sym} 2120 1830 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} 2120 1800 0 0 {name=l260 lab=VSS}
T {6 nA} 2140 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1800 0 0 {name=MPO1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 2380 1800 0 0 {name=l262 lab=FB1}
C {lab_pin.sym} 2420 1830 0 0 {name=l263 lab=PO1}
C {lab_pin.sym} 2420 1800 0 0 {name=l264 lab=VDD}
T {12 nA, POR about 100 us} 2440 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1800 0 0 {name=MPO2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1770 0 0 {name=l265 lab=PO1}
C {lab_pin.sym} 2680 1800 0 0 {name=l266 lab=FB1}
C {lab_pin.sym} 2720 1830 0 0 {name=l267 lab=PC}
C {lab_pin.sym} 2720 1800 0 0 {name=l268 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=CPOR model=cap_cmim w=36.4u l=36.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l269 lab=PC}
C {lab_pin.sym} 0 2130 0 0 {name=l270 lab=VSS}
T {2 pF} 40 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2100 0 0 {name=MI1P l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l271 lab=VDD}
C {lab_pin.sym} 280 2100 0 0 {name=l272 lab=PC}
C {lab_pin.sym} 320 2130 0 0 {name=l273 lab=PN}
C {lab_pin.sym} 320 2100 0 0 {name=l274 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=MI1N l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=l275 lab=PN}
C {lab_pin.sym} 580 2100 0 0 {name=l276 lab=PC}
C {lab_pin.sym} 620 2130 0 0 {name=l277 lab=VSS}
C {lab_pin.sym} 620 2100 0 0 {name=l278 lab=VSS}
T {POR buffer, L 1 um: a slow edge on the reset switches} 940 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2100 0 0 {name=MI2P l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=l279 lab=VDD}
C {lab_pin.sym} 880 2100 0 0 {name=l280 lab=PN}
C {lab_pin.sym} 920 2130 0 0 {name=l281 lab=PO2}
C {lab_pin.sym} 920 2100 0 0 {name=l282 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MI2N l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l283 lab=PO2}
C {lab_pin.sym} 1180 2100 0 0 {name=l284 lab=PN}
C {lab_pin.sym} 1220 2130 0 0 {name=l285 lab=VSS}
C {lab_pin.sym} 1220 2100 0 0 {name=l286 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2100 0 0 {name=MI3P l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 0 {name=l287 lab=VDD}
C {lab_pin.sym} 1480 2100 0 0 {name=l288 lab=PO2}
C {lab_pin.sym} 1520 2130 0 0 {name=l289 lab=POR}
C {lab_pin.sym} 1520 2100 0 0 {name=l290 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2100 0 0 {name=MI3N l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 0 {name=l291 lab=POR}
C {lab_pin.sym} 1780 2100 0 0 {name=l292 lab=PO2}
C {lab_pin.sym} 1820 2130 0 0 {name=l293 lab=VSS}
C {lab_pin.sym} 1820 2100 0 0 {name=l294 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 2100 0 0 {name=CPV model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 2070 0 0 {name=l295 lab=VIN_REF}
C {lab_pin.sym} 2100 2130 0 0 {name=l296 lab=VSS}
T {wire} 2140 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 2100 0 0 {name=CPORW model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2400 2070 0 0 {name=l295a lab=POR}
C {lab_pin.sym} 2400 2130 0 0 {name=l296a lab=VSS}
T {POR line to the CSA and the eight injection units, wire} 2440 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=RNB w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l297 lab=NB}
C {lab_pin.sym} 0 2430 0 0 {name=l298 lab=NBF}
T {NB filter, 207 kOhm and 20 pF, 4 us} 40 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2400 0 0 {name=CNB1 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2370 0 0 {name=l299 lab=NBF}
C {lab_pin.sym} 300 2430 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 2400 0 0 {name=CNB2 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2370 0 0 {name=l301 lab=NBF}
C {lab_pin.sym} 600 2430 0 0 {name=l302 lab=VSS}
C {sg13g2_pr/rppd.sym} 900 2400 0 0 {name=RNA w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2370 0 0 {name=l303 lab=NA}
C {lab_pin.sym} 900 2430 0 0 {name=l304 lab=NAF}
T {NA filter, returned to VDD} 940 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2400 0 0 {name=CNA1 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l305 lab=NAF}
C {lab_pin.sym} 1200 2430 0 0 {name=l306 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1500 2400 0 0 {name=CNA2 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 0 {name=l307 lab=NAF}
C {lab_pin.sym} 1500 2430 0 0 {name=l308 lab=VDD}
C {sg13g2_pr/rppd.sym} 1800 2400 0 0 {name=RIB w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 2370 0 0 {name=l309 lab=IBR}
C {lab_pin.sym} 1800 2430 0 0 {name=l310 lab=IBRF}
T {reference legs filter, 10 pF to VDD} 1840 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2400 0 0 {name=CIB model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 0 {name=l311 lab=IBRF}
C {lab_pin.sym} 2100 2430 0 0 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MPLA2 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l313 lab=VDD}
C {lab_pin.sym} -20 2700 0 0 {name=l314 lab=IBRF}
C {lab_pin.sym} 20 2730 0 0 {name=l315 lab=SLA2}
C {lab_pin.sym} 20 2700 0 0 {name=l316 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2700 0 0 {name=MPLCA2 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2670 0 0 {name=l317 lab=SLA2}
C {lab_pin.sym} 280 2700 0 0 {name=l318 lab=VBPCR}
C {lab_pin.sym} 320 2730 0 0 {name=l319 lab=VIN_REF}
C {lab_pin.sym} 320 2700 0 0 {name=l320 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2700 0 0 {name=MPLA3 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2670 0 0 {name=l321 lab=VDD}
C {lab_pin.sym} 580 2700 0 0 {name=l322 lab=IBRF}
C {lab_pin.sym} 620 2730 0 0 {name=l323 lab=SLA3}
C {lab_pin.sym} 620 2700 0 0 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2700 0 0 {name=MPLCA3 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2670 0 0 {name=l325 lab=SLA3}
C {lab_pin.sym} 880 2700 0 0 {name=l326 lab=VBPCR}
C {lab_pin.sym} 920 2730 0 0 {name=l327 lab=VIN_REF}
C {lab_pin.sym} 920 2700 0 0 {name=l328 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2700 0 0 {name=MPLA4 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 0 {name=l329 lab=VDD}
C {lab_pin.sym} 1180 2700 0 0 {name=l330 lab=IBRF}
C {lab_pin.sym} 1220 2730 0 0 {name=l331 lab=SLA4}
C {lab_pin.sym} 1220 2700 0 0 {name=l332 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2700 0 0 {name=MPLCA4 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2670 0 0 {name=l333 lab=SLA4}
C {lab_pin.sym} 1480 2700 0 0 {name=l334 lab=VBPCR}
C {lab_pin.sym} 1520 2730 0 0 {name=l335 lab=VIN_REF}
C {lab_pin.sym} 1520 2700 0 0 {name=l336 lab=VDD}
T {2 um long for low flicker, VREF2 follows its noise with R2} 1240 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2700 0 0 {name=MPLT2 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2670 0 0 {name=l337 lab=VDD}
C {lab_pin.sym} 1780 2700 0 0 {name=l338 lab=IBRF}
C {lab_pin.sym} 1820 2730 0 0 {name=l339 lab=SLT2}
C {lab_pin.sym} 1820 2700 0 0 {name=l340 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2700 0 0 {name=MPLCT2 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2670 0 0 {name=l341 lab=SLT2}
C {lab_pin.sym} 2080 2700 0 0 {name=l342 lab=VBPCR}
C {lab_pin.sym} 2120 2730 0 0 {name=l343 lab=T2}
C {lab_pin.sym} 2120 2700 0 0 {name=l344 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2700 0 0 {name=MPLT3 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2670 0 0 {name=l345 lab=VDD}
C {lab_pin.sym} 2380 2700 0 0 {name=l346 lab=IBRF}
C {lab_pin.sym} 2420 2730 0 0 {name=l347 lab=SLT3}
C {lab_pin.sym} 2420 2700 0 0 {name=l348 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2700 0 0 {name=MPLCT3 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 2670 0 0 {name=l349 lab=SLT3}
C {lab_pin.sym} 2680 2700 0 0 {name=l350 lab=VBPCR}
C {lab_pin.sym} 2720 2730 0 0 {name=l351 lab=T2}
C {lab_pin.sym} 2720 2700 0 0 {name=l352 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPLT4 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l353 lab=VDD}
C {lab_pin.sym} -20 3000 0 0 {name=l354 lab=IBRF}
C {lab_pin.sym} 20 3030 0 0 {name=l355 lab=SLT4}
C {lab_pin.sym} 20 3000 0 0 {name=l356 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3000 0 0 {name=MPLCT4 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2970 0 0 {name=l357 lab=SLT4}
C {lab_pin.sym} 280 3000 0 0 {name=l358 lab=VBPCR}
C {lab_pin.sym} 320 3030 0 0 {name=l359 lab=T2}
C {lab_pin.sym} 320 3000 0 0 {name=l360 lab=VDD}
