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
N -940 -220 -880 -220 {lab=IB}
N -880 -220 -740 -220 {lab=IB}
N -880 -300 -880 -280 {lab=VDD}
N -520 -250 -520 -100 {lab=NB}
N -520 -100 -520 20 {lab=NB}
N -520 20 -520 50 {lab=NB}
N -560 20 -560 80 {lab=NB}
N -560 20 -520 20 {lab=NB}
N -700 20 -560 20 {lab=NB}
N -700 80 -700 100 {lab=VSS}
N -520 -100 -480 -100 {lab=NB}
N -340 -250 -340 -100 {lab=NC}
N -340 -100 -340 20 {lab=NC}
N -340 20 -340 50 {lab=NC}
N -380 20 -380 80 {lab=NC}
N -380 20 -340 20 {lab=NC}
N -340 -100 -300 -100 {lab=NC}
N -160 -250 -160 -220 {lab=PC}
N -160 -220 -160 -100 {lab=PC}
N -160 -100 -160 50 {lab=PC}
N -200 -220 -160 -220 {lab=PC}
N -200 -280 -200 -220 {lab=PC}
N -160 -100 -120 -100 {lab=PC}
N 300 -330 300 -310 {lab=VDD}
N 300 -280 340 -280 {lab=VDD}
N 300 -250 300 -220 {lab=F1}
N 300 -220 300 -190 {lab=F1}
N 300 -160 340 -160 {lab=VDD}
N 300 -130 300 -100 {lab=D1}
N 300 -100 300 -70 {lab=D1}
N 300 -40 340 -40 {lab=VSS}
N 300 -10 300 20 {lab=S1}
N 300 20 300 50 {lab=S1}
N 300 110 300 130 {lab=VSS}
N 1160 -330 1160 -310 {lab=VDD}
N 1160 -280 1200 -280 {lab=VDD}
N 1160 -250 1160 -220 {lab=F2}
N 1160 -220 1160 -190 {lab=F2}
N 1160 -160 1200 -160 {lab=VDD}
N 1160 -130 1160 -100 {lab=O1}
N 1160 -100 1160 -70 {lab=O1}
N 1160 -40 1200 -40 {lab=VSS}
N 1160 -10 1160 20 {lab=S2}
N 1160 20 1160 50 {lab=S2}
N 1160 110 1160 130 {lab=VSS}
N 260 80 300 80 {lab=VSS}
N 1160 80 1200 80 {lab=VSS}
N 340 80 380 80 {lab=D1}
N 380 80 500 80 {lab=D1}
N 500 80 1120 80 {lab=D1}
N 300 -100 380 -100 {lab=D1}
N 380 -100 380 80 {lab=D1}
N 600 -220 600 -130 {lab=F1}
N 300 -220 380 -220 {lab=F1}
N 380 -220 460 -220 {lab=F1}
N 460 -220 600 -220 {lab=F1}
N 860 -220 860 -130 {lab=F2}
N 860 -220 1000 -220 {lab=F2}
N 1000 -220 1080 -220 {lab=F2}
N 1080 -220 1160 -220 {lab=F2}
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
N 440 -100 480 -100 {lab=INN}
N 480 -100 560 -100 {lab=INN}
N 900 -100 980 -100 {lab=INP}
N 460 -160 460 -140 {lab=VSS}
N 1000 -160 1000 -140 {lab=VSS}
N 480 -40 480 -20 {lab=VSS}
N 1520 -150 1520 -130 {lab=VDD}
N 1520 -100 1560 -100 {lab=VDD}
N 1520 60 1560 60 {lab=VSS}
N 1520 90 1520 110 {lab=VSS}
N 1160 -100 1230 -100 {lab=O1}
N 1230 -100 1300 -100 {lab=O1}
N 1300 -100 1380 -100 {lab=O1}
N 1380 -100 1480 -100 {lab=O1}
N 1520 -70 1520 -20 {lab=OUT}
N 1520 -20 1520 30 {lab=OUT}
N 1520 -20 1680 -20 {lab=OUT}
N 1680 -20 1760 -20 {lab=OUT}
N 1760 -20 1820 -20 {lab=OUT}
N 1380 -40 1380 -20 {lab=VSS}
N 1760 40 1760 60 {lab=VSS}
N 1300 -100 1300 280 {lab=O1}
N 1300 280 1370 280 {lab=O1}
N 1430 280 1490 280 {lab=RC}
N 1490 280 1550 280 {lab=RC}
N 1610 280 1680 280 {lab=OUT}
N 1680 -20 1680 280 {lab=OUT}
C {iopin.sym} -1300 -260 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1300 -220 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1300 -180 0 0 {name=p3 lab=INP}
C {ipin.sym} -1300 -140 0 0 {name=p4 lab=INN}
C {opin.sym} -1300 -100 0 0 {name=p5 lab=OUT}
C {ipin.sym} -1300 -60 0 0 {name=p6 lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -280 0 0 {name=MP0 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -280 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 80 0 0 {name=MN0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -280 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 80 0 0 {name=MN12 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 80 0 0 {name=MN13 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -280 0 0 {name=MP8 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 710 10 0 0 {name=MN5 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -100 0 0 {name=MN1 l=1u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -100 0 1 {name=MN2 l=1u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -280 0 0 {name=MP3 l=4u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -280 0 0 {name=MP4 l=4u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -160 0 0 {name=MP5 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -160 0 0 {name=MP6 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -40 0 0 {name=MN9 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -40 0 0 {name=MN10 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 80 0 1 {name=MN7 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 80 0 0 {name=MN8 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MP7 l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 60 0 0 {name=MN11 l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1400 280 3 0 {name=RZ w=1e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1580 280 3 0 {name=CC model=cap_cmim w=34.0e-6 l=34.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -880 -250 0 0 {name=CB1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -700 50 0 0 {name=CB2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1380 -70 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1760 10 0 0 {name=CP2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 -70 0 0 {name=CP3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 460 -190 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1000 -190 0 1 {name=CP5 model=cparasitic C=5f spiceprefix=X}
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
C {lab_pin.sym} -940 -220 0 0 {name=l15 lab=IB}
C {lab_pin.sym} -880 -300 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} -560 -280 0 0 {name=l17 lab=IB}
C {lab_pin.sym} -380 -280 0 0 {name=l18 lab=IB}
C {lab_pin.sym} -700 100 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -480 -100 0 1 {name=l20 lab=NB}
C {lab_pin.sym} -300 -100 0 1 {name=l21 lab=NC}
C {lab_pin.sym} -200 80 0 0 {name=l22 lab=NB}
C {lab_pin.sym} -120 -100 0 1 {name=l23 lab=PC}
C {lab_pin.sym} 300 -330 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 340 -280 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 260 -280 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 340 -160 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 260 -160 0 0 {name=l28 lab=PC}
C {lab_pin.sym} 340 -40 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 260 -40 0 0 {name=l30 lab=NC}
C {lab_pin.sym} 300 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1160 -330 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 1200 -280 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1120 -280 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 1200 -160 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1120 -160 0 0 {name=l36 lab=PC}
C {lab_pin.sym} 1200 -40 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1120 -40 0 0 {name=l38 lab=NC}
C {lab_pin.sym} 1160 130 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 260 80 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1200 80 0 1 {name=l41 lab=VSS}
C {lab_wire.sym} 500 80 0 0 {name=w1 lab=D1}
C {lab_pin.sym} 640 -100 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 820 -100 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 770 10 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 690 10 0 0 {name=l45 lab=NB}
C {lab_pin.sym} 730 60 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 440 -100 0 0 {name=l47 lab=INN}
C {lab_pin.sym} 980 -100 0 1 {name=l48 lab=INP}
C {lab_pin.sym} 460 -140 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1000 -140 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 480 -20 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1520 -150 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 1560 -100 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1560 60 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1480 60 0 0 {name=l55 lab=NB}
C {lab_pin.sym} 1520 110 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1820 -20 0 1 {name=l57 lab=OUT}
C {lab_pin.sym} 1380 -20 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1760 60 0 0 {name=l59 lab=VSS}
C {lab_wire.sym} 380 -220 0 0 {name=w2 lab=F1}
C {lab_wire.sym} 300 20 0 0 {name=w3 lab=S1}
C {lab_wire.sym} 1080 -220 0 0 {name=w4 lab=F2}
C {lab_wire.sym} 1230 -100 0 0 {name=w5 lab=O1}
C {lab_wire.sym} 1160 20 0 0 {name=w6 lab=S2}
C {lab_wire.sym} 660 -50 0 0 {name=w7 lab=TAIL}
C {lab_wire.sym} 1490 280 0 0 {name=w8 lab=RC}
T {bias filter to VDD} -1040 -280 0 0 0.2 0.2 {}
T {bias filter to VSS} -860 60 0 0 0.2 0.2 {}
T {IB diode, 10 uA} -760 -390 0 0 0.2 0.2 {}
T {10 uA into
nMOS diode} -580 -390 0 0 0.2 0.2 {}
T {5 uA, cascode
bias leg} -400 -390 0 0 0.2 0.2 {}
T {pMOS cascode gate,
low for MP3 headroom} -220 -390 0 0 0.2 0.2 {}
T {nMOS reference
diode} -580 150 0 0 0.2 0.2 {}
T {nMOS cascode
gate} -400 150 0 0 0.2 0.2 {}
T {5 uA sink} -220 150 0 0 0.2 0.2 {}
T {43 uA, long L
for flicker} 80 -330 0 0 0.2 0.2 {}
T {folding cascode,
L 1u for offset} 60 -210 0 0 0.2 0.2 {}
T {load cascode,
L 1u for offset} 60 -90 0 0 0.2 0.2 {}
T {load mirror,
long L for offset} 180 140 0 0 0.2 0.2 {}
T {input pair 320/1 um, weak inversion, the area against flicker:
its gm refers the folding noise} 620 -200 0 0 0.2 0.2 {}
T {tail 67 uA} 820 10 0 0 0.2 0.2 {}
T {wire} 475 -160 0 0 0.2 0.2 {}
T {wire} 950 -160 0 0 0.2 0.2 {}
T {wire} 495 -20 0 0 0.2 0.2 {}
T {wire} 1395 -30 0 0 0.2 0.2 {}
T {wire} 1775 50 0 0 0.2 0.2 {}
T {output stage, 150 uA} 1560 -190 0 0 0.2 0.2 {}
T {output sink 150 uA, which bt1 needs to fall
at its pulse slope into 22 pF} 1560 120 0 0 0.2 0.2 {}
T {Miller zero, 5 kOhm} 1340 320 0 0 0.2 0.2 {}
T {Miller capacitor, 1.73 pF, for the g_m and gate capacitance of the pair} 1540 320 0 0 0.2 0.2 {}
T {shaper_amp: folded cascode with a common-source output stage} -1300 -500 0 0 0.4 0.4 {}
