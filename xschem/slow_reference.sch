v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -100 0 -60 {lab=VIN_REF}
N 0 -60 0 -30 {lab=VIN_REF}
N 0 -60 220 -60 {lab=VIN_REF}
N 220 -60 220 -30 {lab=VIN_REF}
N 220 -60 500 -60 {lab=VIN_REF}
N 500 -60 500 -30 {lab=VIN_REF}
N 0 30 0 60 {lab=REFS}
N 0 60 220 60 {lab=REFS}
N 220 30 220 60 {lab=REFS}
N 220 60 500 60 {lab=REFS}
N 500 30 500 60 {lab=REFS}
N 220 0 250 0 {lab=VSS}
N 500 0 530 0 {lab=VDD}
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
N 880 -60 880 -15 {lab=POR}
N 880 -15 880 30 {lab=POR}
N 840 -15 880 -15 {lab=POR}
N 920 -30 920 -15 {lab=PORB}
N 920 -15 920 0 {lab=PORB}
N 920 -15 980 -15 {lab=PORB}
N 920 -90 920 -120 {lab=VDD}
N 920 -60 950 -60 {lab=VDD}
N 920 60 920 90 {lab=VSS}
N 920 30 950 30 {lab=VSS}
N 1300 -60 1300 -30 {lab=VIN_REF}
N 1300 30 1300 60 {lab=REF2}
N 1300 60 1300 90 {lab=REF2}
N 1300 150 1300 180 {lab=VSS}
N 1260 60 1300 60 {lab=REF2}
N 1300 60 1400 60 {lab=REF2}
N 1400 60 1400 120 {lab=REF2}
N 1400 120 1470 120 {lab=REF2}
N 1400 180 1470 180 {lab=REFS}
N 1470 120 1540 120 {lab=REF2}
N 1470 180 1540 180 {lab=REFS}
N 1540 120 1610 120 {lab=REF2}
N 1540 180 1610 180 {lab=REFS}
N 1610 120 1680 120 {lab=REF2}
N 1610 180 1680 180 {lab=REFS}
N 1680 120 1750 120 {lab=REF2}
N 1680 180 1750 180 {lab=REFS}
N 1750 120 1820 120 {lab=REF2}
N 1750 180 1820 180 {lab=REFS}
N 1820 120 1890 120 {lab=REF2}
N 1820 180 1890 180 {lab=REFS}
N 1890 120 1960 120 {lab=REF2}
N 1890 180 1960 180 {lab=REFS}
N 1960 120 2030 120 {lab=REF2}
N 1960 180 2030 180 {lab=REFS}
N 2030 120 2100 120 {lab=REF2}
N 2030 180 2100 180 {lab=REFS}
N 2100 120 2170 120 {lab=REF2}
N 2100 180 2170 180 {lab=REFS}
N 2170 180 2210 180 {lab=REFS}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=VIN_REF}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=POR}
C {opin.sym} -400 -40 0 0 {name=p5 lab=REFS}
C {opin.sym} -400 0 0 0 {name=p6 lab=REF2}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RR w=0.5e-6 l=7729e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -100 0 0 {name=l1 lab=VIN_REF}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MSWN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MSWP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=POR}
C {lab_pin.sym} 460 0 0 0 {name=l3 lab=PORB}
C {lab_pin.sym} 250 0 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 530 0 0 1 {name=l5 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=CR1 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 80 150 0 0 {name=CR2 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 160 150 0 0 {name=CR3 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 150 0 0 {name=CR4 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 150 0 0 {name=CR5 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 150 0 0 {name=CR6 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {lab_pin.sym} 440 120 0 1 {name=l6 lab=REFS}
C {lab_pin.sym} 0 240 0 0 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -60 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 30 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -15 0 0 {name=l8 lab=POR}
C {lab_pin.sym} 980 -15 0 1 {name=l9 lab=PORB}
C {lab_pin.sym} 920 -120 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 950 -60 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 920 90 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 950 30 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RA w=0.5e-6 l=2456e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1300 120 0 0 {name=RB w=0.5e-6 l=9051e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -60 0 0 {name=l14 lab=VIN_REF}
C {lab_pin.sym} 1300 180 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1260 60 0 0 {name=l16 lab=REF2}
C {sg13g2_pr/cap_cmim.sym} 1400 150 0 0 {name=C2_1 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1470 150 0 0 {name=C2_2 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1540 150 0 0 {name=C2_3 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1610 150 0 0 {name=C2_4 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1680 150 0 0 {name=C2_5 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1750 150 0 0 {name=C2_6 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1820 150 0 0 {name=C2_7 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1890 150 0 0 {name=C2_8 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1960 150 0 0 {name=C2_9 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2030 150 0 0 {name=C2_10 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2100 150 0 0 {name=C2_11 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2170 150 0 0 {name=C2_12 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {lab_pin.sym} 2210 180 0 1 {name=l17 lab=REFS}
T {RR, 4 MOhm,
790 Hz with CR} -250 -25 0 0 0.2 0.2 {}
T {POR switch, so REFS follows VIN_REF at power-up} 180 -110 0 0 0.2 0.2 {}
T {CR, 6 x 8.2 pF to VSS, the source rail of the input pairs} 20 250 0 0 0.2 0.2 {}
T {RA, 1.27 MOhm} 1100 -25 0 0 0.2 0.2 {}
T {RB, 4.68 MOhm, RB/(RA+RB) = 0.787, so SLOW_OUT rests 0.29 V below VIN_REF at tt} 1000 300 0 0 0.2 0.2 {}
T {C2, 12 x 8.2 pF from REF2 to REFS, so REF2 carries the noise of REFS} 1400 230 0 0 0.2 0.2 {}
