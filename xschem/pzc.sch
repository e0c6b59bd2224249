v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 0 0 80 {lab=A1}
N 0 140 0 220 {lab=B}
N 170 0 170 80 {lab=A1}
N 170 140 170 220 {lab=B}
N 170 110 210 110 {lab=VWELL}
N 340 0 340 80 {lab=A1}
N 340 140 340 220 {lab=B}
N 510 0 510 80 {lab=A1}
N 510 140 510 220 {lab=B}
N 510 110 550 110 {lab=VWELL}
N 680 0 680 80 {lab=A1}
N 680 140 680 220 {lab=B}
N 850 0 850 80 {lab=A1}
N 850 140 850 220 {lab=B}
N 850 110 890 110 {lab=VWELL}
N 1020 0 1020 80 {lab=A1}
N 1020 140 1020 220 {lab=B}
N 1190 0 1190 80 {lab=A1}
N 1190 140 1190 220 {lab=B}
N 1190 110 1230 110 {lab=VWELL}
N 0 220 0 300 {lab=B}
N 0 360 0 440 {lab=A1}
N 170 220 170 300 {lab=B}
N 170 360 170 440 {lab=A1}
N 170 330 210 330 {lab=VWELL}
N 340 220 340 300 {lab=B}
N 340 360 340 440 {lab=A1}
N 510 220 510 300 {lab=B}
N 510 360 510 440 {lab=A1}
N 510 330 550 330 {lab=VWELL}
N 680 220 680 300 {lab=B}
N 680 360 680 440 {lab=A1}
N 850 220 850 300 {lab=B}
N 850 360 850 440 {lab=A1}
N 850 330 890 330 {lab=VWELL}
N 1020 220 1020 300 {lab=B}
N 1020 360 1020 440 {lab=A1}
N 1190 220 1190 300 {lab=B}
N 1190 360 1190 440 {lab=A1}
N 1190 330 1230 330 {lab=VWELL}
N 0 440 0 520 {lab=A1}
N 0 580 0 660 {lab=B}
N 170 440 170 520 {lab=A1}
N 170 580 170 660 {lab=B}
N 170 550 210 550 {lab=VWELL}
N 340 440 340 520 {lab=A1}
N 340 580 340 660 {lab=B}
N 510 440 510 520 {lab=A1}
N 510 580 510 660 {lab=B}
N 510 550 550 550 {lab=VWELL}
N 680 440 680 520 {lab=A1}
N 680 580 680 660 {lab=B}
N 850 440 850 520 {lab=A1}
N 850 580 850 660 {lab=B}
N 850 550 890 550 {lab=VWELL}
N 1020 440 1020 520 {lab=A1}
N 1020 580 1020 660 {lab=B}
N 1190 440 1190 520 {lab=A1}
N 1190 580 1190 660 {lab=B}
N 1190 550 1230 550 {lab=VWELL}
N 0 660 0 740 {lab=B}
N 0 800 0 880 {lab=A1}
N 170 660 170 740 {lab=B}
N 170 800 170 880 {lab=A1}
N 170 770 210 770 {lab=VWELL}
N 340 660 340 740 {lab=B}
N 340 800 340 880 {lab=A1}
N 510 660 510 740 {lab=B}
N 510 800 510 880 {lab=A1}
N 510 770 550 770 {lab=VWELL}
N 680 660 680 740 {lab=B}
N 680 800 680 880 {lab=A1}
N 850 660 850 740 {lab=B}
N 850 800 850 880 {lab=A1}
N 850 770 890 770 {lab=VWELL}
N 1020 660 1020 740 {lab=B}
N 1020 800 1020 880 {lab=A1}
N 1190 660 1190 740 {lab=B}
N 1190 800 1190 880 {lab=A1}
N 1190 770 1230 770 {lab=VWELL}
N 0 880 0 960 {lab=A1}
N 0 1020 0 1100 {lab=B}
N 170 880 170 960 {lab=A1}
N 170 1020 170 1100 {lab=B}
N 170 990 210 990 {lab=VWELL}
N 340 880 340 960 {lab=A1}
N 340 1020 340 1100 {lab=B}
N 510 880 510 960 {lab=A1}
N 510 1020 510 1100 {lab=B}
N 510 990 550 990 {lab=VWELL}
N 680 880 680 960 {lab=A1}
N 680 1020 680 1100 {lab=B}
N 850 880 850 960 {lab=A1}
N 850 1020 850 1100 {lab=B}
N 850 990 890 990 {lab=VWELL}
N 1020 880 1020 960 {lab=A1}
N 1020 1020 1020 1100 {lab=B}
N 1190 880 1190 960 {lab=A1}
N 1190 1020 1190 1100 {lab=B}
N 1190 990 1230 990 {lab=VWELL}
N 0 1100 0 1180 {lab=B}
N 0 1240 0 1320 {lab=A1}
N 170 1100 170 1180 {lab=B}
N 170 1240 170 1320 {lab=A1}
N 170 1210 210 1210 {lab=VWELL}
N 340 1100 340 1180 {lab=B}
N 340 1240 340 1320 {lab=A1}
N 510 1100 510 1180 {lab=B}
N 510 1240 510 1320 {lab=A1}
N 510 1210 550 1210 {lab=VWELL}
N 680 1100 680 1180 {lab=B}
N 680 1240 680 1320 {lab=A1}
N 850 1100 850 1180 {lab=B}
N 850 1240 850 1320 {lab=A1}
N 850 1210 890 1210 {lab=VWELL}
N 1020 1100 1020 1180 {lab=B}
N 1020 1240 1020 1320 {lab=A1}
N 1190 1100 1190 1180 {lab=B}
N 1190 1240 1190 1320 {lab=A1}
N 1190 1210 1230 1210 {lab=VWELL}
N 0 1320 0 1400 {lab=A1}
N 0 1460 0 1540 {lab=B}
N 170 1320 170 1400 {lab=A1}
N 170 1460 170 1540 {lab=B}
N 170 1430 210 1430 {lab=VWELL}
N 340 1320 340 1400 {lab=A1}
N 340 1460 340 1540 {lab=B}
N 510 1320 510 1400 {lab=A1}
N 510 1460 510 1540 {lab=B}
N 510 1430 550 1430 {lab=VWELL}
N 680 1320 680 1400 {lab=A1}
N 680 1460 680 1540 {lab=B}
N 850 1320 850 1400 {lab=A1}
N 850 1460 850 1540 {lab=B}
N 850 1430 890 1430 {lab=VWELL}
N 1020 1320 1020 1400 {lab=A1}
N 1020 1460 1020 1540 {lab=B}
N 1190 1320 1190 1400 {lab=A1}
N 1190 1460 1190 1540 {lab=B}
N 1190 1430 1230 1430 {lab=VWELL}
N 0 1540 0 1620 {lab=B}
N 0 1680 0 1760 {lab=A1}
N 170 1540 170 1620 {lab=B}
N 170 1680 170 1760 {lab=A1}
N 170 1650 210 1650 {lab=VWELL}
N 340 1540 340 1620 {lab=B}
N 340 1680 340 1760 {lab=A1}
N 510 1540 510 1620 {lab=B}
N 510 1680 510 1760 {lab=A1}
N 510 1650 550 1650 {lab=VWELL}
N 680 1540 680 1620 {lab=B}
N 680 1680 680 1760 {lab=A1}
N 850 1540 850 1620 {lab=B}
N 850 1680 850 1760 {lab=A1}
N 850 1650 890 1650 {lab=VWELL}
N 1020 1540 1020 1620 {lab=B}
N 1020 1680 1020 1760 {lab=A1}
N 1190 1540 1190 1620 {lab=B}
N 1190 1680 1190 1760 {lab=A1}
N 1190 1650 1230 1650 {lab=VWELL}
N -80 0 0 0 {lab=A1}
N 0 0 170 0 {lab=A1}
N 170 0 340 0 {lab=A1}
N 340 0 510 0 {lab=A1}
N 510 0 680 0 {lab=A1}
N 680 0 850 0 {lab=A1}
N 850 0 1020 0 {lab=A1}
N 1020 0 1190 0 {lab=A1}
N 0 220 170 220 {lab=B}
N 170 220 340 220 {lab=B}
N 340 220 510 220 {lab=B}
N 510 220 680 220 {lab=B}
N 680 220 850 220 {lab=B}
N 850 220 1020 220 {lab=B}
N 1020 220 1190 220 {lab=B}
N 1190 220 1360 220 {lab=B}
N -80 440 0 440 {lab=A1}
N 0 440 170 440 {lab=A1}
N 170 440 340 440 {lab=A1}
N 340 440 510 440 {lab=A1}
N 510 440 680 440 {lab=A1}
N 680 440 850 440 {lab=A1}
N 850 440 1020 440 {lab=A1}
N 1020 440 1190 440 {lab=A1}
N 0 660 170 660 {lab=B}
N 170 660 340 660 {lab=B}
N 340 660 510 660 {lab=B}
N 510 660 680 660 {lab=B}
N 680 660 850 660 {lab=B}
N 850 660 1020 660 {lab=B}
N 1020 660 1190 660 {lab=B}
N 1190 660 1360 660 {lab=B}
N -80 880 0 880 {lab=A1}
N 0 880 170 880 {lab=A1}
N 170 880 340 880 {lab=A1}
N 340 880 510 880 {lab=A1}
N 510 880 680 880 {lab=A1}
N 680 880 850 880 {lab=A1}
N 850 880 1020 880 {lab=A1}
N 1020 880 1190 880 {lab=A1}
N 0 1100 170 1100 {lab=B}
N 170 1100 340 1100 {lab=B}
N 340 1100 510 1100 {lab=B}
N 510 1100 680 1100 {lab=B}
N 680 1100 850 1100 {lab=B}
N 850 1100 1020 1100 {lab=B}
N 1020 1100 1190 1100 {lab=B}
N 1190 1100 1360 1100 {lab=B}
N -80 1320 0 1320 {lab=A1}
N 0 1320 170 1320 {lab=A1}
N 170 1320 340 1320 {lab=A1}
N 340 1320 510 1320 {lab=A1}
N 510 1320 680 1320 {lab=A1}
N 680 1320 850 1320 {lab=A1}
N 850 1320 1020 1320 {lab=A1}
N 1020 1320 1190 1320 {lab=A1}
N 0 1540 170 1540 {lab=B}
N 170 1540 340 1540 {lab=B}
N 340 1540 510 1540 {lab=B}
N 510 1540 680 1540 {lab=B}
N 680 1540 850 1540 {lab=B}
N 850 1540 1020 1540 {lab=B}
N 1020 1540 1190 1540 {lab=B}
N 1190 1540 1360 1540 {lab=B}
N -80 1760 0 1760 {lab=A1}
N 0 1760 170 1760 {lab=A1}
N 170 1760 340 1760 {lab=A1}
N 340 1760 510 1760 {lab=A1}
N 510 1760 680 1760 {lab=A1}
N 680 1760 850 1760 {lab=A1}
N 850 1760 1020 1760 {lab=A1}
N 1020 1760 1190 1760 {lab=A1}
N -80 0 -80 440 {lab=A1}
N -80 440 -80 880 {lab=A1}
N -80 880 -80 1320 {lab=A1}
N -80 1320 -80 1760 {lab=A1}
N 1360 220 1360 660 {lab=B}
N 1360 660 1360 880 {lab=B}
N 1360 880 1360 1100 {lab=B}
N 1360 1100 1360 1540 {lab=B}
N -360 880 -320 880 {lab=A}
N -320 880 -190 880 {lab=A}
N -130 880 -80 880 {lab=A1}
N 1360 880 1440 880 {lab=B}
N 1440 880 1480 880 {lab=B}
C {iopin.sym} -560 0 0 0 {name=p1 lab=A}
C {iopin.sym} -560 40 0 0 {name=p2 lab=B}
C {ipin.sym} -560 80 0 0 {name=p3 lab=VFB}
C {ipin.sym} -560 120 0 0 {name=p4 lab=VWELL}
C {iopin.sym} -560 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 110 2 1 {name=C1 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 110 2 1 {name=M1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 110 2 1 {name=C2 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 110 2 1 {name=M2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 680 110 2 1 {name=C3 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 110 2 1 {name=M3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1020 110 2 1 {name=C4 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 110 2 1 {name=M4 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 330 0 0 {name=C5 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 330 0 0 {name=M5 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 330 0 0 {name=C6 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 330 0 0 {name=M6 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 680 330 0 0 {name=C7 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 330 0 0 {name=M7 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1020 330 0 0 {name=C8 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 330 0 0 {name=M8 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 550 2 1 {name=C9 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 550 2 1 {name=M9 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 550 2 1 {name=C10 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 550 2 1 {name=M10 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 680 550 2 1 {name=C11 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 550 2 1 {name=M11 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1020 550 2 1 {name=C12 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 550 2 1 {name=M12 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 770 0 0 {name=C13 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 770 0 0 {name=M13 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 770 0 0 {name=C14 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 770 0 0 {name=M14 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 680 770 0 0 {name=C15 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 770 0 0 {name=M15 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1020 770 0 0 {name=C16 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 770 0 0 {name=M16 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 990 2 1 {name=C17 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 990 2 1 {name=M17 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 990 2 1 {name=C18 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 990 2 1 {name=M18 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 680 990 2 1 {name=C19 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 990 2 1 {name=M19 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1020 990 2 1 {name=C20 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 990 2 1 {name=M20 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 1210 0 0 {name=C21 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1210 0 0 {name=M21 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 1210 0 0 {name=C22 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 1210 0 0 {name=M22 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 680 1210 0 0 {name=C23 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 1210 0 0 {name=M23 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1020 1210 0 0 {name=C24 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 1210 0 0 {name=M24 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 1430 2 1 {name=C25 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1430 2 1 {name=M25 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 1430 2 1 {name=C26 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 1430 2 1 {name=M26 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 680 1430 2 1 {name=C27 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 1430 2 1 {name=M27 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1020 1430 2 1 {name=C28 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 1430 2 1 {name=M28 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 1650 0 0 {name=C29 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1650 0 0 {name=M29 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 1650 0 0 {name=C30 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 1650 0 0 {name=M30 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 680 1650 0 0 {name=C31 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 1650 0 0 {name=M31 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1020 1650 0 0 {name=C32 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 1650 0 0 {name=M32 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -160 880 3 0 {name=RS w=2e-6 l=15.21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} -320 910 0 0 {name=CPA model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 910 0 0 {name=CPB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 130 110 0 0 {name=l1 lab=VFB}
C {lab_pin.sym} 210 110 0 1 {name=l2 lab=VWELL}
C {lab_pin.sym} 470 110 0 0 {name=l3 lab=VFB}
C {lab_pin.sym} 550 110 0 1 {name=l4 lab=VWELL}
C {lab_pin.sym} 810 110 0 0 {name=l5 lab=VFB}
C {lab_pin.sym} 890 110 0 1 {name=l6 lab=VWELL}
C {lab_pin.sym} 1150 110 0 0 {name=l7 lab=VFB}
C {lab_pin.sym} 1230 110 0 1 {name=l8 lab=VWELL}
C {lab_pin.sym} 130 330 0 0 {name=l9 lab=VFB}
C {lab_pin.sym} 210 330 0 1 {name=l10 lab=VWELL}
C {lab_pin.sym} 470 330 0 0 {name=l11 lab=VFB}
C {lab_pin.sym} 550 330 0 1 {name=l12 lab=VWELL}
C {lab_pin.sym} 810 330 0 0 {name=l13 lab=VFB}
C {lab_pin.sym} 890 330 0 1 {name=l14 lab=VWELL}
C {lab_pin.sym} 1150 330 0 0 {name=l15 lab=VFB}
C {lab_pin.sym} 1230 330 0 1 {name=l16 lab=VWELL}
C {lab_pin.sym} 130 550 0 0 {name=l17 lab=VFB}
C {lab_pin.sym} 210 550 0 1 {name=l18 lab=VWELL}
C {lab_pin.sym} 470 550 0 0 {name=l19 lab=VFB}
C {lab_pin.sym} 550 550 0 1 {name=l20 lab=VWELL}
C {lab_pin.sym} 810 550 0 0 {name=l21 lab=VFB}
C {lab_pin.sym} 890 550 0 1 {name=l22 lab=VWELL}
C {lab_pin.sym} 1150 550 0 0 {name=l23 lab=VFB}
C {lab_pin.sym} 1230 550 0 1 {name=l24 lab=VWELL}
C {lab_pin.sym} 130 770 0 0 {name=l25 lab=VFB}
C {lab_pin.sym} 210 770 0 1 {name=l26 lab=VWELL}
C {lab_pin.sym} 470 770 0 0 {name=l27 lab=VFB}
C {lab_pin.sym} 550 770 0 1 {name=l28 lab=VWELL}
C {lab_pin.sym} 810 770 0 0 {name=l29 lab=VFB}
C {lab_pin.sym} 890 770 0 1 {name=l30 lab=VWELL}
C {lab_pin.sym} 1150 770 0 0 {name=l31 lab=VFB}
C {lab_pin.sym} 1230 770 0 1 {name=l32 lab=VWELL}
C {lab_pin.sym} 130 990 0 0 {name=l33 lab=VFB}
C {lab_pin.sym} 210 990 0 1 {name=l34 lab=VWELL}
C {lab_pin.sym} 470 990 0 0 {name=l35 lab=VFB}
C {lab_pin.sym} 550 990 0 1 {name=l36 lab=VWELL}
C {lab_pin.sym} 810 990 0 0 {name=l37 lab=VFB}
C {lab_pin.sym} 890 990 0 1 {name=l38 lab=VWELL}
C {lab_pin.sym} 1150 990 0 0 {name=l39 lab=VFB}
C {lab_pin.sym} 1230 990 0 1 {name=l40 lab=VWELL}
C {lab_pin.sym} 130 1210 0 0 {name=l41 lab=VFB}
C {lab_pin.sym} 210 1210 0 1 {name=l42 lab=VWELL}
C {lab_pin.sym} 470 1210 0 0 {name=l43 lab=VFB}
C {lab_pin.sym} 550 1210 0 1 {name=l44 lab=VWELL}
C {lab_pin.sym} 810 1210 0 0 {name=l45 lab=VFB}
C {lab_pin.sym} 890 1210 0 1 {name=l46 lab=VWELL}
C {lab_pin.sym} 1150 1210 0 0 {name=l47 lab=VFB}
C {lab_pin.sym} 1230 1210 0 1 {name=l48 lab=VWELL}
C {lab_pin.sym} 130 1430 0 0 {name=l49 lab=VFB}
C {lab_pin.sym} 210 1430 0 1 {name=l50 lab=VWELL}
C {lab_pin.sym} 470 1430 0 0 {name=l51 lab=VFB}
C {lab_pin.sym} 550 1430 0 1 {name=l52 lab=VWELL}
C {lab_pin.sym} 810 1430 0 0 {name=l53 lab=VFB}
C {lab_pin.sym} 890 1430 0 1 {name=l54 lab=VWELL}
C {lab_pin.sym} 1150 1430 0 0 {name=l55 lab=VFB}
C {lab_pin.sym} 1230 1430 0 1 {name=l56 lab=VWELL}
C {lab_pin.sym} 130 1650 0 0 {name=l57 lab=VFB}
C {lab_pin.sym} 210 1650 0 1 {name=l58 lab=VWELL}
C {lab_pin.sym} 470 1650 0 0 {name=l59 lab=VFB}
C {lab_pin.sym} 550 1650 0 1 {name=l60 lab=VWELL}
C {lab_pin.sym} 810 1650 0 0 {name=l61 lab=VFB}
C {lab_pin.sym} 890 1650 0 1 {name=l62 lab=VWELL}
C {lab_pin.sym} 1150 1650 0 0 {name=l63 lab=VFB}
C {lab_pin.sym} 1230 1650 0 1 {name=l64 lab=VWELL}
C {lab_pin.sym} -360 880 0 0 {name=l65 lab=A}
C {lab_wire.sym} -100 880 0 0 {name=w1 lab=A1}
C {lab_pin.sym} 1480 880 0 1 {name=l66 lab=B}
C {lab_pin.sym} -320 940 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1440 940 0 0 {name=l68 lab=VSS}
T {wire} -305 930 0 0 0.2 0.2 {}
T {wire} 1455 930 0 0 0.2 0.2 {}
T {R_S 2 kOhm, keeps C_PZC
off CSA_OUT} -250 920 0 0 0.2 0.2 {}
T {copy of C_F} 20 -50 0 0 0.2 0.2 {}
T {copy of M_F} 170 -50 0 0 0.2 0.2 {}
T {pzc: pole-zero cancellation, 32 units of C_F and M_F in parallel behind R_S} -560 -140 0 0 0.4 0.4 {}
