v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=A}
C {iopin.sym} -400 40 0 0 {name=p2 lab=B}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VFB}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VWELL}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=B}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=A}
T {copy of C_F} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=VFB}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=VWELL}
T {copy of M_F} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=B}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=B}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=VFB}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=A}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=VWELL}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C3 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=B}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M3 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 lab=B}
C {lab_pin.sym} 1480 0 0 0 {name=l16 lab=VFB}
C {lab_pin.sym} 1520 30 0 0 {name=l17 lab=A}
C {lab_pin.sym} 1520 0 0 0 {name=l18 lab=VWELL}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C4 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l19 lab=B}
C {lab_pin.sym} 1800 30 0 0 {name=l20 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M4 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=B}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=VFB}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=A}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=VWELL}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C5 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l25 lab=B}
C {lab_pin.sym} 2400 30 0 0 {name=l26 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=M5 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l27 lab=B}
C {lab_pin.sym} 2680 0 0 0 {name=l28 lab=VFB}
C {lab_pin.sym} 2720 30 0 0 {name=l29 lab=A}
C {lab_pin.sym} 2720 0 0 0 {name=l30 lab=VWELL}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C6 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l31 lab=B}
C {lab_pin.sym} 0 330 0 0 {name=l32 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M6 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l33 lab=B}
C {lab_pin.sym} 280 300 0 0 {name=l34 lab=VFB}
C {lab_pin.sym} 320 330 0 0 {name=l35 lab=A}
C {lab_pin.sym} 320 300 0 0 {name=l36 lab=VWELL}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C7 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l37 lab=B}
C {lab_pin.sym} 600 330 0 0 {name=l38 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M7 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l39 lab=B}
C {lab_pin.sym} 880 300 0 0 {name=l40 lab=VFB}
C {lab_pin.sym} 920 330 0 0 {name=l41 lab=A}
C {lab_pin.sym} 920 300 0 0 {name=l42 lab=VWELL}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C8 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l43 lab=B}
C {lab_pin.sym} 1200 330 0 0 {name=l44 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=M8 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l45 lab=B}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=VFB}
C {lab_pin.sym} 1520 330 0 0 {name=l47 lab=A}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=VWELL}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=C9 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l49 lab=B}
C {lab_pin.sym} 1800 330 0 0 {name=l50 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=M9 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l51 lab=B}
C {lab_pin.sym} 2080 300 0 0 {name=l52 lab=VFB}
C {lab_pin.sym} 2120 330 0 0 {name=l53 lab=A}
C {lab_pin.sym} 2120 300 0 0 {name=l54 lab=VWELL}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=C10 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l55 lab=B}
C {lab_pin.sym} 2400 330 0 0 {name=l56 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 300 0 0 {name=M10 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 270 0 0 {name=l57 lab=B}
C {lab_pin.sym} 2680 300 0 0 {name=l58 lab=VFB}
C {lab_pin.sym} 2720 330 0 0 {name=l59 lab=A}
C {lab_pin.sym} 2720 300 0 0 {name=l60 lab=VWELL}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C11 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l61 lab=B}
C {lab_pin.sym} 0 630 0 0 {name=l62 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M11 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l63 lab=B}
C {lab_pin.sym} 280 600 0 0 {name=l64 lab=VFB}
C {lab_pin.sym} 320 630 0 0 {name=l65 lab=A}
C {lab_pin.sym} 320 600 0 0 {name=l66 lab=VWELL}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C12 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l67 lab=B}
C {lab_pin.sym} 600 630 0 0 {name=l68 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M12 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l69 lab=B}
C {lab_pin.sym} 880 600 0 0 {name=l70 lab=VFB}
C {lab_pin.sym} 920 630 0 0 {name=l71 lab=A}
C {lab_pin.sym} 920 600 0 0 {name=l72 lab=VWELL}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C13 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l73 lab=B}
C {lab_pin.sym} 1200 630 0 0 {name=l74 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=M13 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l75 lab=B}
C {lab_pin.sym} 1480 600 0 0 {name=l76 lab=VFB}
C {lab_pin.sym} 1520 630 0 0 {name=l77 lab=A}
C {lab_pin.sym} 1520 600 0 0 {name=l78 lab=VWELL}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=C14 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l79 lab=B}
C {lab_pin.sym} 1800 630 0 0 {name=l80 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=M14 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l81 lab=B}
C {lab_pin.sym} 2080 600 0 0 {name=l82 lab=VFB}
C {lab_pin.sym} 2120 630 0 0 {name=l83 lab=A}
C {lab_pin.sym} 2120 600 0 0 {name=l84 lab=VWELL}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=C15 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l85 lab=B}
C {lab_pin.sym} 2400 630 0 0 {name=l86 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 600 0 0 {name=M15 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 0 {name=l87 lab=B}
C {lab_pin.sym} 2680 600 0 0 {name=l88 lab=VFB}
C {lab_pin.sym} 2720 630 0 0 {name=l89 lab=A}
C {lab_pin.sym} 2720 600 0 0 {name=l90 lab=VWELL}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C16 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l91 lab=B}
C {lab_pin.sym} 0 930 0 0 {name=l92 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=M16 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l93 lab=B}
C {lab_pin.sym} 280 900 0 0 {name=l94 lab=VFB}
C {lab_pin.sym} 320 930 0 0 {name=l95 lab=A}
C {lab_pin.sym} 320 900 0 0 {name=l96 lab=VWELL}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=CPA model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l97 lab=A}
C {lab_pin.sym} 600 930 0 0 {name=l98 lab=VSS}
T {wire} 640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 900 0 0 {name=CPB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l99 lab=B}
C {lab_pin.sym} 900 930 0 0 {name=l100 lab=VSS}
T {wire} 940 830 0 0 0.2 0.2 {}
