v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -700 -330 -700 -310 {lab=VDD}
N -700 -280 -660 -280 {lab=VDD}
N -520 -330 -520 -310 {lab=VDD}
N -520 -280 -480 -280 {lab=VDD}
N -340 -330 -340 -310 {lab=VDD}
N -340 -280 -300 -280 {lab=VDD}
N -160 -330 -160 -310 {lab=VDD}
N -160 -280 -120 -280 {lab=VDD}
N -520 110 -520 130 {lab=VSS}
N -520 80 -480 80 {lab=VSS}
N -340 110 -340 130 {lab=VSS}
N -340 80 -300 80 {lab=VSS}
N -160 110 -160 130 {lab=VSS}
N -160 80 -120 80 {lab=VSS}
N -700 -250 -700 -220 {lab=IB}
N -740 -220 -700 -220 {lab=IB}
N -740 -280 -740 -220 {lab=IB}
N -860 -220 -740 -220 {lab=IB}
N -520 -250 -520 -100 {lab=VBN}
N -520 -100 -520 20 {lab=VBN}
N -520 20 -520 50 {lab=VBN}
N -560 20 -560 80 {lab=VBN}
N -560 20 -520 20 {lab=VBN}
N -520 -100 -480 -100 {lab=VBN}
N -340 -250 -340 -100 {lab=VCN}
N -340 -100 -340 20 {lab=VCN}
N -340 20 -340 50 {lab=VCN}
N -380 20 -380 80 {lab=VCN}
N -380 20 -340 20 {lab=VCN}
N -340 -100 -300 -100 {lab=VCN}
N -160 -250 -160 -220 {lab=VCP}
N -160 -220 -160 -100 {lab=VCP}
N -160 -100 -160 50 {lab=VCP}
N -200 -220 -160 -220 {lab=VCP}
N -200 -280 -200 -220 {lab=VCP}
N -160 -100 -120 -100 {lab=VCP}
N 300 -330 300 -310 {lab=VDD}
N 300 -280 340 -280 {lab=VDD}
N 300 -250 300 -220 {lab=FA}
N 300 -220 300 -190 {lab=FA}
N 300 -160 340 -160 {lab=VDD}
N 300 -130 300 -100 {lab=XL}
N 300 -100 300 -70 {lab=XL}
N 300 -40 340 -40 {lab=VSS}
N 300 -10 300 20 {lab=XA}
N 300 20 300 50 {lab=XA}
N 300 110 300 130 {lab=VSS}
N 1160 -330 1160 -310 {lab=VDD}
N 1160 -280 1200 -280 {lab=VDD}
N 1160 -250 1160 -220 {lab=FB}
N 1160 -220 1160 -190 {lab=FB}
N 1160 -160 1200 -160 {lab=VDD}
N 1160 -130 1160 -100 {lab=OUT}
N 1160 -100 1160 -70 {lab=OUT}
N 1160 -40 1200 -40 {lab=VSS}
N 1160 -10 1160 20 {lab=XB}
N 1160 20 1160 50 {lab=XB}
N 1160 110 1160 130 {lab=VSS}
N 260 80 300 80 {lab=VSS}
N 1160 80 1200 80 {lab=VSS}
N 340 80 380 80 {lab=XL}
N 380 80 500 80 {lab=XL}
N 500 80 1120 80 {lab=XL}
N 300 -100 380 -100 {lab=XL}
N 380 -100 380 80 {lab=XL}
N 600 -220 600 -130 {lab=FA}
N 300 -220 380 -220 {lab=FA}
N 380 -220 460 -220 {lab=FA}
N 460 -220 600 -220 {lab=FA}
N 860 -220 860 -130 {lab=FB}
N 860 -220 1000 -220 {lab=FB}
N 1000 -220 1080 -220 {lab=FB}
N 1080 -220 1160 -220 {lab=FB}
N 600 -70 600 -50 {lab=TAIL}
N 600 -50 660 -50 {lab=TAIL}
N 660 -50 730 -50 {lab=TAIL}
N 730 -50 860 -50 {lab=TAIL}
N 860 -70 860 -50 {lab=TAIL}
N 730 -50 730 -20 {lab=TAIL}
N 600 -100 640 -100 {lab=VSS}
N 820 -100 860 -100 {lab=VSS}
N 730 10 770 10 {lab=VSS}
N 730 40 730 60 {lab=VSS}
N 440 -100 560 -100 {lab=INP}
N 900 -100 980 -100 {lab=INN}
N 460 -160 460 -140 {lab=VSS}
N 1000 -160 1000 -140 {lab=VSS}
N 1160 -100 1380 -100 {lab=OUT}
N 1380 -100 1520 -100 {lab=OUT}
N 1380 -40 1380 -20 {lab=VSS}
C {iopin.sym} -1300 -260 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1300 -220 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1300 -180 0 0 {name=p3 lab=INP}
C {ipin.sym} -1300 -140 0 0 {name=p4 lab=INN}
C {opin.sym} -1300 -100 0 0 {name=p5 lab=OUT}
C {iopin.sym} -1300 -60 0 0 {name=p6 lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -280 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -280 0 0 {name=MB2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 80 0 0 {name=MB3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -280 0 0 {name=MB4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 80 0 0 {name=MB5 l=2u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 80 0 0 {name=MB6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -280 0 0 {name=MB7 l=1u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 710 10 0 0 {name=MT l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -100 0 0 {name=MN1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -100 0 1 {name=MN2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -280 0 0 {name=MP1 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -280 0 0 {name=MP2 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -160 0 0 {name=MPC1 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -160 0 0 {name=MPC2 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -40 0 0 {name=MNC3 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -40 0 0 {name=MNC4 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 80 0 1 {name=MN3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 80 0 0 {name=MN4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1380 -70 0 0 {name=CC model=cap_cmim w=9.95u l=9.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 460 -190 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1000 -190 0 1 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -700 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -660 -280 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -520 -330 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -480 -280 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -340 -330 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -300 -280 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -160 -330 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} -120 -280 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} -520 130 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} -480 80 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -340 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -300 80 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} -160 130 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} -120 80 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -860 -220 0 0 {name=l15 lab=IB}
C {lab_pin.sym} -560 -280 0 0 {name=l16 lab=IB}
C {lab_pin.sym} -380 -280 0 0 {name=l17 lab=IB}
C {lab_pin.sym} -480 -100 0 1 {name=l18 lab=VBN}
C {lab_pin.sym} -300 -100 0 1 {name=l19 lab=VCN}
C {lab_pin.sym} -200 80 0 0 {name=l20 lab=VBN}
C {lab_pin.sym} -120 -100 0 1 {name=l21 lab=VCP}
C {lab_pin.sym} 300 -330 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 340 -280 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 260 -280 0 0 {name=l24 lab=IB}
C {lab_pin.sym} 340 -160 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 260 -160 0 0 {name=l26 lab=VCP}
C {lab_pin.sym} 340 -40 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 260 -40 0 0 {name=l28 lab=VCN}
C {lab_pin.sym} 300 130 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1160 -330 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1200 -280 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1120 -280 0 0 {name=l32 lab=IB}
C {lab_pin.sym} 1200 -160 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1120 -160 0 0 {name=l34 lab=VCP}
C {lab_pin.sym} 1200 -40 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1120 -40 0 0 {name=l36 lab=VCN}
C {lab_pin.sym} 1160 130 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 260 80 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1200 80 0 1 {name=l39 lab=VSS}
C {lab_wire.sym} 500 80 0 0 {name=w1 lab=XL}
C {lab_pin.sym} 640 -100 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 820 -100 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 770 10 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 690 10 0 0 {name=l43 lab=VBN}
C {lab_pin.sym} 730 60 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 440 -100 0 0 {name=l45 lab=INP}
C {lab_pin.sym} 980 -100 0 1 {name=l46 lab=INN}
C {lab_pin.sym} 460 -140 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1000 -140 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1520 -100 0 1 {name=l49 lab=OUT}
C {lab_pin.sym} 1380 -20 0 0 {name=l50 lab=VSS}
C {lab_wire.sym} 380 -220 0 0 {name=w2 lab=FA}
C {lab_wire.sym} 300 20 0 0 {name=w3 lab=XA}
C {lab_wire.sym} 1080 -220 0 0 {name=w4 lab=FB}
C {lab_wire.sym} 1160 20 0 0 {name=w5 lab=XB}
C {lab_wire.sym} 660 -50 0 0 {name=w6 lab=TAIL}
T {10 uA diode, unit
of the pMOS sources} -760 -390 0 0 0.2 0.2 {}
T {10 uA into the
nMOS diode} -580 -390 0 0 0.2 0.2 {}
T {10 uA for the
nMOS cascode bias} -400 -390 0 0 0.2 0.2 {}
T {diode at VDD
sets VCP} -220 -390 0 0 0.2 0.2 {}
T {nMOS diode at VSS,
tail unit} -580 150 0 0 0.2 0.2 {}
T {weak diode
sets VCN} -400 150 0 0 0.2 0.2 {}
T {10 uA for the
pMOS cascode bias} -220 150 0 0 0.2 0.2 {}
T {folding sources,
80 uA, 8x MB1} 60 -330 0 0 0.2 0.2 {}
T {pMOS cascodes,
50 uA} 80 -210 0 0 0.2 0.2 {}
T {nMOS cascodes} 60 -70 0 0 0.2 0.2 {}
T {wide-swing mirror,
50 uA} 180 140 0 0 0.2 0.2 {}
T {input pair, 30 uA each,
weak inversion} 640 -200 0 0 0.2 0.2 {}
T {tail 60 uA, 6x MB3} 820 10 0 0 0.2 0.2 {}
T {wire} 475 -160 0 0 0.2 0.2 {}
T {wire} 950 -160 0 0 0.2 0.2 {}
T {0.15 pF, holds the margin
with no external load} 1300 0 0 0 0.2 0.2 {}
T {fast_amp: folded cascode} -1300 -500 0 0 0.4 0.4 {}
