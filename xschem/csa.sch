v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 120 20 150 {lab=VSS}
N 20 0 20 -30 {lab=VDD}
N -220 240 -220 270 {lab=VSS}
N -220 120 -220 90 {lab=VDD}
N -380 0 -380 -30 {lab=VDD}
N -620 560 -620 590 {lab=VSS}
N -620 120 -620 90 {lab=VDD}
N -780 0 -780 -30 {lab=VDD}
N 20 -320 20 -290 {lab=VSS}
N 20 -440 20 -470 {lab=VDD}
N -180 -320 -180 -290 {lab=VSS}
N -180 -440 -180 -470 {lab=VDD}
N -380 -320 -380 -290 {lab=VSS}
N -380 -440 -380 -470 {lab=VDD}
N -580 -320 -580 -290 {lab=VSS}
N -580 -440 -580 -470 {lab=VDD}
N -780 -440 -780 -470 {lab=VDD}
N 680 420 680 450 {lab=VSS}
N 680 -100 680 -130 {lab=VDD}
N 680 -300 680 -270 {lab=VSS}
N 680 -420 680 -450 {lab=VDD}
N 1500 -240 1500 -270 {lab=VDD}
N 1020 -440 1020 -470 {lab=VDD}
N 1020 -470 1020 -500 {lab=VDD}
N 1020 -410 1020 -340 {lab=S3}
N 1020 -340 1020 -270 {lab=S3}
N 1020 -210 1020 -160 {lab=OUT}
N 1020 -160 1020 -110 {lab=OUT}
N 1020 -50 1020 0 {lab=D1}
N 1020 0 1020 20 {lab=D1}
N 1020 20 1020 50 {lab=D1}
N 1020 110 1020 150 {lab=S1A}
N 1020 210 1020 240 {lab=VSS}
N 1020 -160 1360 -160 {lab=OUT}
N 1020 0 1500 0 {lab=D1}
N 1500 -50 1500 0 {lab=D1}
N 1500 -210 1500 -110 {lab=SPL}
N 1500 -270 1500 -300 {lab=VDD}
N 1360 -160 1360 -440 {lab=OUT}
N 1360 -440 1360 -560 {lab=OUT}
N 1360 -440 1410 -440 {lab=OUT}
N 1360 -560 1410 -560 {lab=OUT}
N 1470 -560 1520 -560 {lab=FB}
N 1520 -560 1520 -500 {lab=FB}
N 1520 -500 1520 -440 {lab=FB}
N 1520 -440 1470 -440 {lab=FB}
N 1520 -500 1560 -500 {lab=FB}
N 1440 -560 1440 -540 {lab=VWELL}
N 1440 -600 1440 -620 {lab=VFB}
N 680 -450 680 -480 {lab=VDD}
N 680 -270 680 -240 {lab=VSS}
N 680 -390 680 -360 {lab=BOOSTP}
N 680 -360 680 -330 {lab=BOOSTP}
N 680 -360 400 -360 {lab=BOOSTP}
N 400 -740 400 -560 {lab=BOOSTP}
N 400 -560 400 -360 {lab=BOOSTP}
N 720 -420 840 -420 {lab=G6}
N 840 -740 840 -560 {lab=G6}
N 840 -560 840 -420 {lab=G6}
N 840 -420 840 -340 {lab=G6}
N 840 -340 890 -340 {lab=G6}
N 950 -340 1020 -340 {lab=S3}
N 400 -560 430 -560 {lab=BOOSTP}
N 490 -560 530 -560 {lab=RP3}
N 590 -560 630 -560 {lab=RP2}
N 690 -560 730 -560 {lab=RP1}
N 790 -560 840 -560 {lab=G6}
N 460 -600 460 -620 {lab=PRP}
N 560 -600 560 -620 {lab=PRP}
N 660 -600 660 -620 {lab=PRP}
N 760 -600 760 -620 {lab=PRP}
N 460 -620 560 -620 {lab=PRP}
N 560 -620 660 -620 {lab=PRP}
N 660 -620 760 -620 {lab=PRP}
N 460 -560 460 -540 {lab=VSS}
N 560 -560 560 -540 {lab=VSS}
N 660 -560 660 -540 {lab=VSS}
N 760 -560 760 -540 {lab=VSS}
N 460 -540 560 -540 {lab=VSS}
N 560 -540 660 -540 {lab=VSS}
N 660 -540 760 -540 {lab=VSS}
N 400 -740 590 -740 {lab=BOOSTP}
N 650 -740 840 -740 {lab=G6}
N 620 -780 620 -800 {lab=POR}
N 620 -740 620 -720 {lab=VSS}
N 680 -130 680 -160 {lab=VDD}
N 680 -70 680 -40 {lab=BOOSTN}
N 680 -40 680 -10 {lab=BOOSTN}
N 680 -40 400 -40 {lab=BOOSTN}
N 400 -40 320 -40 {lab=BOOSTN}
N 320 20 320 40 {lab=VSS}
N 680 50 680 90 {lab=S5A}
N 680 150 680 190 {lab=S5B}
N 680 250 680 290 {lab=S5C}
N 680 350 680 390 {lab=S5D}
N 680 450 680 480 {lab=VSS}
N 720 20 860 20 {lab=G5}
N 720 120 860 120 {lab=G5}
N 720 220 860 220 {lab=G5}
N 720 320 860 320 {lab=G5}
N 720 420 860 420 {lab=G5}
N 860 20 910 20 {lab=G5}
N 970 20 1020 20 {lab=D1}
N 860 20 860 120 {lab=G5}
N 860 120 860 220 {lab=G5}
N 860 220 860 320 {lab=G5}
N 860 320 860 420 {lab=G5}
N 860 420 860 580 {lab=G5}
N 860 580 860 720 {lab=G5}
N 860 720 860 880 {lab=G5}
N 400 -40 400 580 {lab=BOOSTN}
N 400 580 400 720 {lab=BOOSTN}
N 400 720 400 880 {lab=BOOSTN}
N 400 580 430 580 {lab=BOOSTN}
N 490 580 530 580 {lab=RN3}
N 590 580 630 580 {lab=RN2}
N 690 580 730 580 {lab=RN1}
N 790 580 860 580 {lab=G5}
N 460 540 460 520 {lab=PRN}
N 560 540 560 520 {lab=PRN}
N 660 540 660 520 {lab=PRN}
N 760 540 760 520 {lab=PRN}
N 460 520 560 520 {lab=PRN}
N 560 520 660 520 {lab=PRN}
N 660 520 760 520 {lab=PRN}
N 460 580 460 600 {lab=VSS}
N 560 580 560 600 {lab=VSS}
N 660 580 660 600 {lab=VSS}
N 760 580 760 600 {lab=VSS}
N 460 600 560 600 {lab=VSS}
N 560 600 660 600 {lab=VSS}
N 660 600 760 600 {lab=VSS}
N 400 720 590 720 {lab=BOOSTN}
N 650 720 860 720 {lab=G5}
N 620 680 620 660 {lab=POR}
N 620 720 620 740 {lab=VSS}
N 400 880 590 880 {lab=BOOSTN}
N 650 880 860 880 {lab=G5}
N 620 840 620 820 {lab=PORB}
N 620 880 620 900 {lab=VDD}
N -780 -470 -780 -500 {lab=VDD}
N -780 -410 -780 -350 {lab=PDC}
N -820 -440 -880 -440 {lab=IB_CSA}
N -880 -440 -880 -260 {lab=IB_CSA}
N -880 -260 -780 -260 {lab=IB_CSA}
N -780 -260 -780 -290 {lab=IB_CSA}
N -580 -470 -580 -500 {lab=VDD}
N -580 -410 -580 -380 {lab=VBPC}
N -580 -380 -580 -350 {lab=VBPC}
N -620 -440 -660 -440 {lab=VBPC}
N -660 -440 -660 -380 {lab=VBPC}
N -660 -380 -580 -380 {lab=VBPC}
N -580 -290 -580 -260 {lab=VSS}
N -380 -470 -380 -500 {lab=VDD}
N -380 -410 -380 -380 {lab=VBN}
N -380 -380 -380 -350 {lab=VBN}
N -420 -320 -460 -320 {lab=VBN}
N -460 -320 -460 -380 {lab=VBN}
N -460 -380 -380 -380 {lab=VBN}
N -380 -290 -380 -260 {lab=VSS}
N -180 -470 -180 -500 {lab=VDD}
N -180 -410 -180 -380 {lab=VBP4}
N -180 -380 -180 -350 {lab=VBP4}
N -220 -440 -260 -440 {lab=VBP4}
N -260 -440 -260 -380 {lab=VBP4}
N -260 -380 -180 -380 {lab=VBP4}
N -180 -290 -180 -260 {lab=VSS}
N 20 -470 20 -500 {lab=VDD}
N 20 -410 20 -380 {lab=VDP}
N 20 -380 20 -350 {lab=VDP}
N -20 -440 -60 -440 {lab=VDP}
N -60 -440 -60 -380 {lab=VDP}
N -60 -380 20 -380 {lab=VDP}
N 20 -290 20 -260 {lab=VSS}
N -780 -30 -780 -60 {lab=VDD}
N -780 30 -780 60 {lab=PRN}
N -780 60 -780 90 {lab=PRN}
N -820 120 -860 120 {lab=PRN}
N -860 120 -860 60 {lab=PRN}
N -860 60 -780 60 {lab=PRN}
N -780 150 -780 180 {lab=SN}
N -780 180 -680 180 {lab=SN}
N -680 180 -620 180 {lab=SN}
N -620 150 -620 180 {lab=SN}
N -620 180 -620 210 {lab=SN}
N -620 90 -620 60 {lab=VDD}
N -680 180 -680 240 {lab=SN}
N -680 240 -680 320 {lab=SN}
N -680 320 -680 400 {lab=SN}
N -680 400 -680 480 {lab=SN}
N -680 480 -680 560 {lab=SN}
N -660 240 -680 240 {lab=SN}
N -660 320 -680 320 {lab=SN}
N -660 400 -680 400 {lab=SN}
N -660 480 -680 480 {lab=SN}
N -660 560 -680 560 {lab=SN}
N -620 270 -620 290 {lab=R5A}
N -620 350 -620 370 {lab=R5B}
N -620 430 -620 450 {lab=R5C}
N -620 510 -620 530 {lab=R5D}
N -620 590 -620 620 {lab=VSS}
N -380 -30 -380 -60 {lab=VDD}
N -380 30 -380 60 {lab=PRP}
N -380 60 -380 90 {lab=PRP}
N -420 120 -460 120 {lab=PRP}
N -460 120 -460 60 {lab=PRP}
N -460 60 -380 60 {lab=PRP}
N -380 150 -380 180 {lab=SP}
N -380 180 -280 180 {lab=SP}
N -280 180 -220 180 {lab=SP}
N -220 150 -220 180 {lab=SP}
N -220 180 -220 210 {lab=SP}
N -260 120 -280 120 {lab=SP}
N -280 120 -280 180 {lab=SP}
N -220 90 -220 60 {lab=VDD}
N -220 270 -220 300 {lab=VSS}
N 20 -30 20 -60 {lab=VDD}
N -20 0 -40 0 {lab=POR}
N -40 0 -40 60 {lab=POR}
N -40 60 -40 120 {lab=POR}
N -40 120 -20 120 {lab=POR}
N -40 60 -80 60 {lab=POR}
N 20 30 20 60 {lab=PORB}
N 20 60 20 90 {lab=PORB}
N 20 60 80 60 {lab=PORB}
N 20 150 20 180 {lab=VSS}
C {iopin.sym} -1200 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -400 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -360 0 0 {name=p3 lab=IN}
C {iopin.sym} -1200 -320 0 0 {name=p4 lab=FB}
C {opin.sym} -1200 -280 0 0 {name=p5 lab=OUT}
C {ipin.sym} -1200 -240 0 0 {name=p6 lab=POR}
C {ipin.sym} -1200 -200 0 0 {name=p7 lab=VFB}
C {ipin.sym} -1200 -160 0 0 {name=p8 lab=VWELL}
C {opin.sym} -1200 -120 0 0 {name=p9 lab=BOOSTN}
C {ipin.sym} -1200 -80 0 0 {name=p10 lab=CASN}
C {opin.sym} -1200 -40 0 0 {name=p11 lab=BOOSTP}
C {ipin.sym} -1200 0 0 0 {name=p12 lab=CASP}
C {iopin.sym} -1200 40 0 0 {name=p13 lab=IB_CSA}
C {iopin.sym} -1200 80 0 0 {name=p14 lab=VBPF}
C {iopin.sym} -1200 120 0 0 {name=p15 lab=VBP4}
C {iopin.sym} -1200 160 0 0 {name=p16 lab=VBP4F}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -440 0 0 {name=M4 l=0.5u w=150u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load, 15 x MP4D, low V_dsat} 1100 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -500 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 980 -440 0 0 {name=l2 lab=VBP4F}
C {lab_wire.sym} 1020 -380 0 0 {name=w1 lab=S3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -240 0 0 {name=M3 l=0.15u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
T {p cascode, 0.15 mA} 1100 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -240 0 0 {name=l4 lab=CASP}
C {lab_pin.sym} 1020 -240 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 1360 -160 0 1 {name=l6 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -80 0 0 {name=M2 l=0.15u w=30u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {n cascode, 0.15 mA} 1100 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -80 0 0 {name=l7 lab=CASN}
C {lab_pin.sym} 1020 -80 0 1 {name=l8 lab=VSS}
C {lab_wire.sym} 1160 0 0 0 {name=w2 lab=D1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 80 0 0 {name=M1A l=0.15u w=160u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input M1, 1.0 mA, two stacked 160 x 1 um
Short units keep V_GS up at ff 85 C, and
the stack gives four times the gate area.} 1100 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 80 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 1020 80 0 1 {name=l106 lab=VSS}
C {lab_wire.sym} 1020 130 0 0 {name=w23 lab=S1A}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 180 0 0 {name=M1B l=0.15u w=160u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 180 0 0 {name=l107 lab=IN}
C {lab_pin.sym} 1020 180 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 1020 240 0 0 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -240 0 0 {name=MS1 l=2u w=425u ng=85 m=1 model=sg13_lv_pmos spiceprefix=X}
T {splitter, 0.85 mA
The long L keeps its gm under gm1/3.} 1600 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -300 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 1460 -240 0 0 {name=l13 lab=VBPF}
C {lab_wire.sym} 1500 -160 0 0 {name=w3 lab=SPL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -80 0 0 {name=MS2 l=0.3u w=425u ng=85 m=1 model=sg13_lv_pmos spiceprefix=X}
T {splitter cascode} 1600 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -80 0 0 {name=l15 lab=VBPC}
C {lab_pin.sym} 1500 -80 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1440 -440 1 0 {name=CF model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
T {C_F, 500 fF} 1580 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -580 1 0 {name=MF l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {R_F, 37 MOhm at fast
A 0.15 um wide channel keeps its
capacitance small. M_PZ uses the same unit.} 1580 -640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 -620 0 1 {name=l17 lab=VFB}
C {lab_pin.sym} 1440 -540 0 1 {name=l18 lab=VWELL}
C {lab_pin.sym} 1560 -500 0 1 {name=l19 lab=FB}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -420 0 1 {name=M6 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {p booster, 10 uA} 430 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -480 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 1 {name=M6L l=1u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {booster load, 10 uA} 430 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -300 0 1 {name=l22 lab=VBN}
C {lab_pin.sym} 680 -240 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 400 -360 0 0 {name=l25 lab=BOOSTP}
C {sg13g2_pr/cap_cmim.sym} 920 -340 3 0 {name=CCP model=cap_cmim w=28.8u l=28.8u m=1 spiceprefix=X}
T {QFG coupling, 1.25 pF
corner in 0.5 to 5 kHz} 850 -310 0 0 0.2 0.2 {}
C {lab_wire.sym} 800 -420 0 0 {name=w4 lab=G6}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -580 3 1 {name=MRP4 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pseudo-resistor, 4 in series} 420 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -580 3 1 {name=MRP3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -580 3 1 {name=MRP2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -580 3 1 {name=MRP1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 520 -560 0 0 {name=w5 lab=RP3}
C {lab_wire.sym} 620 -560 0 0 {name=w6 lab=RP2}
C {lab_wire.sym} 720 -560 0 0 {name=w7 lab=RP1}
C {lab_pin.sym} 460 -620 0 0 {name=l26 lab=PRP}
C {lab_pin.sym} 760 -540 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -760 3 1 {name=MSWPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset switch
An nMOS alone keeps well leakage off G6.} 660 -830 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -800 0 0 {name=l28 lab=POR}
C {lab_pin.sym} 620 -720 0 1 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 1 {name=M5L l=2u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {booster load, 100 uA} 430 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -160 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 720 -100 0 1 {name=l31 lab=VBPF}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 20 0 1 {name=M5A l=0.15u w=7.5u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
T {n booster, 100 uA
M5A to M5E in series give 25
times the gate area for low
flicker and hold the V_GS of
one 0.15/0.15 unit over corners.} 430 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 20 0 0 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 1 {name=M5B l=0.15u w=7.5u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 120 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 1 {name=M5C l=0.15u w=7.5u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 220 0 0 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 1 {name=M5D l=0.15u w=7.5u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 320 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 420 0 1 {name=M5E l=0.15u w=7.5u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 480 0 0 {name=l38 lab=VSS}
C {lab_wire.sym} 680 80 0 0 {name=w8 lab=S5A}
C {lab_wire.sym} 680 180 0 0 {name=w9 lab=S5B}
C {lab_wire.sym} 680 280 0 0 {name=w10 lab=S5C}
C {lab_wire.sym} 680 380 0 0 {name=w11 lab=S5D}
C {lab_wire.sym} 800 20 0 0 {name=w12 lab=G5}
C {sg13g2_pr/cap_cmim.sym} 940 20 3 0 {name=CCN model=cap_cmim w=44.6u l=44.6u m=1 spiceprefix=X}
T {QFG coupling, 3 pF
so that G5 leaks
through a lower
pseudo-resistance} 740 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 -10 0 0 {name=CBN model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
T {100 fF, booster pole
for 60 degrees at tt} 240 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -40 0 0 {name=l39 lab=BOOSTN}
C {lab_pin.sym} 320 40 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 560 3 1 {name=MRN4 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pseudo-resistor, 4 in series} 420 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 560 3 1 {name=MRN3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 560 3 1 {name=MRN2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 560 3 1 {name=MRN1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 520 580 0 0 {name=w13 lab=RN3}
C {lab_wire.sym} 620 580 0 0 {name=w14 lab=RN2}
C {lab_wire.sym} 720 580 0 0 {name=w15 lab=RN1}
C {lab_pin.sym} 760 520 0 1 {name=l41 lab=PRN}
C {lab_pin.sym} 760 600 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 700 3 1 {name=MSWN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset switch,
transmission gate} 420 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 660 0 0 {name=l43 lab=POR}
C {lab_pin.sym} 620 740 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 860 1 0 {name=MSWNP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 820 0 0 {name=l45 lab=PORB}
C {lab_pin.sym} 620 900 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -440 0 0 {name=MPD l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {IB_CSA diode, 20 uA} -840 -570 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 -500 0 0 {name=l47 lab=VDD}
C {lab_wire.sym} -780 -380 0 0 {name=w16 lab=PDC}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -320 0 0 {name=MPDC l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode, same V_DS as MS1} -840 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} -820 -320 0 0 {name=l49 lab=VBPC}
C {lab_pin.sym} -780 -320 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} -880 -260 0 0 {name=l51 lab=IB_CSA}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -440 0 0 {name=MPC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode gate diode} -640 -570 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 -500 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} -660 -380 0 0 {name=l54 lab=VBPC}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -320 0 0 {name=MNC l=1u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 -320 0 0 {name=l55 lab=VBN}
C {lab_pin.sym} -580 -260 0 0 {name=l57 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -440 0 0 {name=MPN l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {n bias diode, 10 uA} -440 -570 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -500 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} -420 -440 0 0 {name=l59 lab=VBPF}
C {lab_pin.sym} -460 -380 0 0 {name=l61 lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -320 0 0 {name=MND l=1u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -260 0 0 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -440 0 0 {name=MP4D l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M4 gate diode} -240 -570 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -500 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} -260 -380 0 0 {name=l66 lab=VBP4}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -320 0 0 {name=MN4 l=1u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -320 0 0 {name=l67 lab=VBN}
C {lab_pin.sym} -180 -260 0 0 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MDP l=1u w=80u ng=160 m=1 model=sg13_lv_pmos spiceprefix=X}
T {divider, 1 uA
0.5 um fingers} -40 -580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -500 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} -60 -380 0 0 {name=l72 lab=VDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=MDN1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -320 0 0 {name=l73 lab=VBN}
C {lab_pin.sym} 20 -260 0 0 {name=l75 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 0 0 0 {name=MRNI l=1u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {25 nA keeps the replica diode
saturated at ff 85 C} -840 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 -60 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} -820 0 0 0 {name=l77 lab=VDP}
C {lab_pin.sym} -860 60 0 0 {name=l79 lab=PRN}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 120 0 0 {name=MRNR l=20u w=30u ng=200 m=1 model=sg13_lv_nmos spiceprefix=X}
T {200 x pseudo-resistor,
same fingers} -880 210 0 0 0.2 0.2 {}
C {lab_pin.sym} -780 120 0 1 {name=l80 lab=VSS}
C {lab_wire.sym} -720 180 0 0 {name=w17 lab=SN}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 120 0 0 {name=M5RL l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 60 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} -660 120 0 0 {name=l82 lab=VBPF}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 240 0 0 {name=M5RA l=0.15u w=0.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica of the M5 stack
and M5L, a tenth of each} -520 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -620 240 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 320 0 0 {name=M5RB l=0.15u w=0.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 320 0 1 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 400 0 0 {name=M5RC l=0.15u w=0.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 400 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 480 0 0 {name=M5RD l=0.15u w=0.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 480 0 1 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 560 0 0 {name=M5RE l=0.15u w=0.75u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 620 0 0 {name=l89 lab=VSS}
C {lab_wire.sym} -620 280 0 0 {name=w18 lab=R5A}
C {lab_wire.sym} -620 360 0 0 {name=w19 lab=R5B}
C {lab_wire.sym} -620 440 0 0 {name=w20 lab=R5C}
C {lab_wire.sym} -620 520 0 0 {name=w21 lab=R5D}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MRPI l=1u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {25 nA, as MRNI} -440 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -60 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} -420 0 0 0 {name=l91 lab=VDP}
C {lab_pin.sym} -460 60 0 0 {name=l93 lab=PRP}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 120 0 0 {name=MRPR l=20u w=48u ng=320 m=1 model=sg13_lv_nmos spiceprefix=X}
T {320 x pseudo-resistor,
same fingers} -480 210 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 120 0 1 {name=l94 lab=VSS}
C {lab_wire.sym} -320 180 0 0 {name=w22 lab=SP}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 120 0 0 {name=M6R l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica of M6 and M6L} -300 330 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 60 0 0 {name=l95 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 240 0 0 {name=M6RL l=1u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 240 0 0 {name=l97 lab=VBN}
C {lab_pin.sym} -220 300 0 0 {name=l99 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {POR inverter} -40 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -60 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} -80 60 0 0 {name=l102 lab=POR}
C {lab_pin.sym} 80 60 0 1 {name=l103 lab=PORB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 0 {name=l105 lab=VSS}
