v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=INP}
C {ipin.sym} 0 -340 0 0 {name=p4 lab=INN}
C {opin.sym} 0 -320 0 0 {name=p5 lab=OUT}
C {iopin.sym} 0 -300 0 0 {name=p6 lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=VDD}
T {10 uA diode, unit of the pMOS sources} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MB2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VDD}
T {10 uA into the nMOS diode} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MB3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=VSS}
T {nMOS diode at VSS, tail unit} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MB4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=VCN}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
T {10 uA for the nMOS cascode bias} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MB5 l=2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l17 lab=VCN}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=VCN}
C {lab_pin.sym} 1520 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l20 lab=VSS}
T {weak diode sets VCN} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MB6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=VCP}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=VSS}
T {10 uA for the pMOS cascode bias} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MB7 l=1u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l25 lab=VCP}
C {lab_pin.sym} 280 200 0 0 {name=l26 lab=VCP}
C {lab_pin.sym} 320 170 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 320 200 0 0 {name=l28 lab=VDD}
T {diode at VDD sets VCP} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MT l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=VSS}
T {tail 60 uA, 6x MB3} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l33 lab=FA}
C {lab_pin.sym} 880 200 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 920 230 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 920 200 0 0 {name=l36 lab=VSS}
T {input pair, 30 uA each, weak inversion} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=FB}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=TAIL}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MP1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l41 lab=FA}
C {lab_pin.sym} 1480 200 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 1520 170 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1520 200 0 0 {name=l44 lab=VDD}
T {folding sources, 80 uA, 8x MB1} 1540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MP2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l45 lab=FB}
C {lab_pin.sym} 1780 200 0 0 {name=l46 lab=IB}
C {lab_pin.sym} 1820 170 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1820 200 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPC1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l49 lab=XL}
C {lab_pin.sym} 280 400 0 0 {name=l50 lab=VCP}
C {lab_pin.sym} 320 370 0 0 {name=l51 lab=FA}
C {lab_pin.sym} 320 400 0 0 {name=l52 lab=VDD}
T {pMOS cascodes, 50 uA} 340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPC2 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l53 lab=OUT}
C {lab_pin.sym} 580 400 0 0 {name=l54 lab=VCP}
C {lab_pin.sym} 620 370 0 0 {name=l55 lab=FB}
C {lab_pin.sym} 620 400 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNC3 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l57 lab=XL}
C {lab_pin.sym} 880 400 0 0 {name=l58 lab=VCN}
C {lab_pin.sym} 920 430 0 0 {name=l59 lab=XA}
C {lab_pin.sym} 920 400 0 0 {name=l60 lab=VSS}
T {nMOS cascodes} 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNC4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l61 lab=OUT}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=VCN}
C {lab_pin.sym} 1220 430 0 0 {name=l63 lab=XB}
C {lab_pin.sym} 1220 400 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MN3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l65 lab=XA}
C {lab_pin.sym} 1480 400 0 0 {name=l66 lab=XL}
C {lab_pin.sym} 1520 430 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l68 lab=VSS}
T {wide-swing mirror, 50 uA} 1540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MN4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l69 lab=XB}
C {lab_pin.sym} 1780 400 0 0 {name=l70 lab=XL}
C {lab_pin.sym} 1820 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1820 400 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=CC model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l73 lab=OUT}
C {lab_pin.sym} 300 630 0 0 {name=l74 lab=VSS}
T {0.15 pF, holds the margin with no external load} 340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l75 lab=FA}
C {lab_pin.sym} 600 630 0 0 {name=l76 lab=VSS}
T {wire} 640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l77 lab=FB}
C {lab_pin.sym} 900 630 0 0 {name=l78 lab=VSS}
T {wire} 940 640 0 0 0.2 0.2 {}
