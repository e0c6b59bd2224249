v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -100 0 -60 {lab=VIN_REF}
N 0 -60 0 -30 {lab=VIN_REF}
N 0 -60 160 -60 {lab=VIN_REF}
N 160 -60 160 -30 {lab=VIN_REF}
N 160 -60 300 -60 {lab=VIN_REF}
N 300 -60 300 -30 {lab=VIN_REF}
N 0 30 0 60 {lab=REFS}
N 0 60 160 60 {lab=REFS}
N 160 30 160 60 {lab=REFS}
N 160 60 300 60 {lab=REFS}
N 300 30 300 60 {lab=REFS}
N 160 0 190 0 {lab=VSS}
N 300 0 330 0 {lab=VDD}
N 0 60 0 120 {lab=REFS}
N 0 180 0 210 {lab=VSS}
N 80 180 80 210 {lab=VSS}
N 0 120 80 120 {lab=REFS}
N 0 210 80 210 {lab=VSS}
N 160 180 160 210 {lab=VSS}
N 80 120 160 120 {lab=REFS}
N 80 210 160 210 {lab=VSS}
N 240 180 240 210 {lab=VSS}
N 160 120 240 120 {lab=REFS}
N 160 210 240 210 {lab=VSS}
N 320 180 320 210 {lab=VSS}
N 240 120 320 120 {lab=REFS}
N 240 210 320 210 {lab=VSS}
N 400 180 400 210 {lab=VSS}
N 320 120 400 120 {lab=REFS}
N 320 210 400 210 {lab=VSS}
N 400 120 440 120 {lab=REFS}
N 0 210 0 240 {lab=VSS}
N 580 -60 580 -15 {lab=POR}
N 580 -15 580 30 {lab=POR}
N 540 -15 580 -15 {lab=POR}
N 620 -30 620 -15 {lab=PORB}
N 620 -15 620 0 {lab=PORB}
N 620 -15 680 -15 {lab=PORB}
N 620 -90 620 -120 {lab=VDD}
N 620 -60 650 -60 {lab=VDD}
N 620 60 620 90 {lab=VSS}
N 620 30 650 30 {lab=VSS}
N 900 -60 900 -30 {lab=VIN_REF}
N 900 30 900 60 {lab=REF2}
N 900 60 900 90 {lab=REF2}
N 900 150 900 180 {lab=VSS}
N 860 60 900 60 {lab=REF2}
N 900 60 1000 60 {lab=REF2}
N 1000 60 1000 120 {lab=REF2}
N 1000 120 1070 120 {lab=REF2}
N 1000 180 1070 180 {lab=REFS}
N 1070 120 1140 120 {lab=REF2}
N 1070 180 1140 180 {lab=REFS}
N 1140 120 1210 120 {lab=REF2}
N 1140 180 1210 180 {lab=REFS}
N 1210 120 1280 120 {lab=REF2}
N 1210 180 1280 180 {lab=REFS}
N 1280 120 1350 120 {lab=REF2}
N 1280 180 1350 180 {lab=REFS}
N 1350 120 1420 120 {lab=REF2}
N 1350 180 1420 180 {lab=REFS}
N 1420 120 1490 120 {lab=REF2}
N 1420 180 1490 180 {lab=REFS}
N 1490 120 1560 120 {lab=REF2}
N 1490 180 1560 180 {lab=REFS}
N 1560 120 1630 120 {lab=REF2}
N 1560 180 1630 180 {lab=REFS}
N 1630 120 1700 120 {lab=REF2}
N 1630 180 1700 180 {lab=REFS}
N 1700 120 1770 120 {lab=REF2}
N 1700 180 1770 180 {lab=REFS}
N 1770 180 1810 180 {lab=REFS}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=VIN_REF}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=POR}
C {opin.sym} -400 -40 0 0 {name=p5 lab=REFS}
C {opin.sym} -400 0 0 0 {name=p6 lab=REF2}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RR w=0.5e-6 l=7729e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -100 0 0 {name=l1 lab=VIN_REF}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 0 0 0 {name=MSWN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=MSWP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 0 0 0 {name=l2 lab=POR}
C {lab_pin.sym} 260 0 0 0 {name=l3 lab=PORB}
C {lab_pin.sym} 190 0 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 330 0 0 1 {name=l5 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=CR1 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 80 150 0 0 {name=CR2 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 160 150 0 0 {name=CR3 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 150 0 0 {name=CR4 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 150 0 0 {name=CR5 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 150 0 0 {name=CR6 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {lab_pin.sym} 440 120 0 1 {name=l6 lab=REFS}
C {lab_pin.sym} 0 240 0 0 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 30 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -15 0 0 {name=l8 lab=POR}
C {lab_pin.sym} 680 -15 0 1 {name=l9 lab=PORB}
C {lab_pin.sym} 620 -120 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 650 -60 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 620 90 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 650 30 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RA w=0.5e-6 l=2456e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 900 120 0 0 {name=RB w=0.5e-6 l=9051e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -60 0 0 {name=l14 lab=VIN_REF}
C {lab_pin.sym} 900 180 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 860 60 0 0 {name=l16 lab=REF2}
C {sg13g2_pr/cap_cmim.sym} 1000 150 0 0 {name=C2_1 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1070 150 0 0 {name=C2_2 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1140 150 0 0 {name=C2_3 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1210 150 0 0 {name=C2_4 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1280 150 0 0 {name=C2_5 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1350 150 0 0 {name=C2_6 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1420 150 0 0 {name=C2_7 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1490 150 0 0 {name=C2_8 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1560 150 0 0 {name=C2_9 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1630 150 0 0 {name=C2_10 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1700 150 0 0 {name=C2_11 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1770 150 0 0 {name=C2_12 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {lab_pin.sym} 1810 180 0 1 {name=l17 lab=REFS}
T {4 MOhm, 790 Hz with CR} 20 -25 0 0 0.2 0.2 {}
T {POR switch, so REFS follows VIN_REF at power-up} 120 -110 0 0 0.2 0.2 {}
T {CR, 6 x 8.2 pF to VSS, the source rail of the input pairs} 20 250 0 0 0.2 0.2 {}
T {RA, 1.27 MOhm} 920 -25 0 0 0.2 0.2 {}
T {RB, 4.68 MOhm, RB/(RA+RB) = 0.787, so SLOW_OUT rests 0.29 V below VIN_REF at tt} 920 95 0 0 0.2 0.2 {}
T {C2, 12 x 8.2 pF from REF2 to REFS, so REF2 carries the noise of REFS} 1000 200 0 0 0.2 0.2 {}
