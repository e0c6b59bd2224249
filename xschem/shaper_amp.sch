v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 200 0 0 {name=p6 lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {IB diode, 10 uA} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=NB}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {10 uA into nMOS diode} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {nMOS reference diode} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=NC}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
T {5 uA, cascode bias leg} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN12 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=NC}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=NC}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {nMOS cascode gate} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN13 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=PC}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {5 uA sink} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP8 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=PC}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=PC}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VDD}
T {pMOS cascode gate, low for MP3 headroom} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN5 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 320 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=VSS}
T {tail 67 uA} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN1 l=1u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=F1}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 620 330 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=VSS}
T {input pair 160/1 um, weak inversion: its gm refers the folding noise} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MN2 l=1u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l37 lab=F2}
C {lab_pin.sym} 880 300 0 0 {name=l38 lab=INP}
C {lab_pin.sym} 920 330 0 0 {name=l39 lab=TAIL}
C {lab_pin.sym} 920 300 0 0 {name=l40 lab=VSS}
T {input pair 160/1 um, weak inversion: its gm refers the folding noise} 940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP3 l=4u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 1220 330 0 0 {name=l43 lab=F1}
C {lab_pin.sym} 1220 300 0 0 {name=l44 lab=VDD}
T {43 uA, long L for flicker} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MP4 l=4u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=IB}
C {lab_pin.sym} 1520 330 0 0 {name=l47 lab=F2}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=VDD}
T {43 uA, long L for flicker} 1540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP5 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=F1}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=PC}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=D1}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
T {folding cascode, L 1u for offset} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP6 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l53 lab=F2}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=PC}
C {lab_pin.sym} 320 630 0 0 {name=l55 lab=O1}
C {lab_pin.sym} 320 600 0 0 {name=l56 lab=VDD}
T {folding cascode, L 1u for offset} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN9 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l57 lab=D1}
C {lab_pin.sym} 580 600 0 0 {name=l58 lab=NC}
C {lab_pin.sym} 620 630 0 0 {name=l59 lab=S1}
C {lab_pin.sym} 620 600 0 0 {name=l60 lab=VSS}
T {load cascode, L 1u for offset} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MN10 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l61 lab=O1}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=NC}
C {lab_pin.sym} 920 630 0 0 {name=l63 lab=S2}
C {lab_pin.sym} 920 600 0 0 {name=l64 lab=VSS}
T {load cascode, L 1u for offset} 940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN7 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l65 lab=S1}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=D1}
C {lab_pin.sym} 1220 630 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l68 lab=VSS}
T {load mirror, long L for offset} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MN8 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l69 lab=S2}
C {lab_pin.sym} 1480 600 0 0 {name=l70 lab=D1}
C {lab_pin.sym} 1520 630 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l72 lab=VSS}
T {load mirror, long L for offset} 1540 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP7 l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=O1}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=OUT}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=VDD}
T {output stage, 76 uA} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MN11 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l77 lab=OUT}
C {lab_pin.sym} 280 900 0 0 {name=l78 lab=NB}
C {lab_pin.sym} 320 930 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 320 900 0 0 {name=l80 lab=VSS}
T {output sink 76 uA} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RZ w=1e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l81 lab=O1}
C {lab_pin.sym} 0 1530 0 0 {name=l82 lab=RC}
T {Miller zero, 5 kOhm} 40 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1500 0 0 {name=CC model=cap_cmim w=29.4e-6 l=29.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l83 lab=RC}
C {lab_pin.sym} 600 1530 0 0 {name=l84 lab=OUT}
T {Miller capacitor, 1.3 pF} 640 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1500 0 0 {name=CB1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1470 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 900 1530 0 0 {name=l86 lab=IB}
T {bias filter to VDD} 940 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=CB2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l87 lab=NB}
C {lab_pin.sym} 1200 1530 0 0 {name=l88 lab=VSS}
T {bias filter to VSS} 1240 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l89 lab=O1}
C {lab_pin.sym} 0 1830 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 1800 0 0 {name=CP2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1770 0 0 {name=l91 lab=OUT}
C {lab_pin.sym} 300 1830 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=CP3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1770 0 0 {name=l93 lab=INN}
C {lab_pin.sym} 600 1830 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 1800 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 1770 0 0 {name=l95 lab=F1}
C {lab_pin.sym} 900 1830 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=CP5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l97 lab=F2}
C {lab_pin.sym} 1200 1830 0 0 {name=l98 lab=VSS}
T {wire load estimates} 0 1700 0 0 0.2 0.2 {}
