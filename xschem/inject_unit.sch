v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -200 40 -200 {lab=VDD}
N 0 -250 0 -230 {lab=VDD}
N 0 -100 40 -100 {lab=VDD}
N 0 -170 0 -150 {lab=SN}
N 0 -150 0 -130 {lab=SN}
N 0 -70 0 0 {lab=PARKB}
N 0 70 40 70 {lab=VSS}
N 0 100 0 120 {lab=VSS}
N 0 0 0 40 {lab=PARKB}
N 200 70 240 70 {lab=VSS}
N 200 100 200 120 {lab=VSS}
N 200 0 200 40 {lab=PARKB}
N 0 0 200 0 {lab=PARKB}
N 200 0 300 0 {lab=PARKB}
N 560 -300 600 -300 {lab=VDD}
N 560 -350 560 -330 {lab=VDD}
N 560 -200 600 -200 {lab=VDD}
N 560 -270 560 -250 {lab=S2}
N 560 -250 560 -230 {lab=S2}
N 560 -100 600 -100 {lab=VDD}
N 560 -170 560 -150 {lab=S3}
N 560 -150 560 -130 {lab=S3}
N 560 -70 560 0 {lab=ENIN}
N 560 70 600 70 {lab=VSS}
N 560 100 560 120 {lab=VSS}
N 560 0 560 40 {lab=ENIN}
N 760 70 800 70 {lab=VSS}
N 760 100 760 120 {lab=VSS}
N 760 0 760 40 {lab=ENIN}
N 960 70 1000 70 {lab=VSS}
N 960 100 960 120 {lab=VSS}
N 960 0 960 40 {lab=ENIN}
N 560 0 660 0 {lab=ENIN}
N 660 0 760 0 {lab=ENIN}
N 760 0 960 0 {lab=ENIN}
N 1180 -120 1180 -100 {lab=VDD}
N 1180 100 1180 120 {lab=VSS}
N 1180 -70 1220 -70 {lab=VDD}
N 1180 70 1220 70 {lab=VSS}
N 1180 -40 1180 0 {lab=GINB}
N 1180 0 1180 40 {lab=GINB}
N 1140 -70 1140 0 {lab=ENIN}
N 1140 0 1140 70 {lab=ENIN}
N 960 0 1140 0 {lab=ENIN}
N 1380 -120 1380 -100 {lab=VDD}
N 1380 100 1380 120 {lab=VSS}
N 1380 -70 1420 -70 {lab=VDD}
N 1380 70 1420 70 {lab=VSS}
N 1380 -40 1380 0 {lab=GIN}
N 1380 0 1380 40 {lab=GIN}
N 1340 -70 1340 0 {lab=GINB}
N 1340 0 1340 70 {lab=GINB}
N 1180 0 1260 0 {lab=GINB}
N 1260 0 1340 0 {lab=GINB}
N 1380 0 1480 0 {lab=GIN}
N 0 360 40 360 {lab=VDD}
N 0 310 0 330 {lab=VDD}
N 0 460 40 460 {lab=VDD}
N 0 390 0 410 {lab=S5}
N 0 410 0 430 {lab=S5}
N 0 490 0 560 {lab=ENPK}
N 0 630 40 630 {lab=VSS}
N 0 660 0 680 {lab=VSS}
N 0 560 0 600 {lab=ENPK}
N 200 630 240 630 {lab=VSS}
N 200 660 200 680 {lab=VSS}
N 200 560 200 600 {lab=ENPK}
N 0 560 100 560 {lab=ENPK}
N 100 560 200 560 {lab=ENPK}
N 420 440 420 460 {lab=VDD}
N 420 660 420 680 {lab=VSS}
N 420 490 460 490 {lab=VDD}
N 420 630 460 630 {lab=VSS}
N 420 520 420 560 {lab=GPKB}
N 420 560 420 600 {lab=GPKB}
N 380 490 380 560 {lab=ENPK}
N 380 560 380 630 {lab=ENPK}
N 200 560 380 560 {lab=ENPK}
N 620 440 620 460 {lab=VDD}
N 620 660 620 680 {lab=VSS}
N 620 490 660 490 {lab=VDD}
N 620 630 660 630 {lab=VSS}
N 620 520 620 560 {lab=GPK}
N 620 560 620 600 {lab=GPK}
N 580 490 580 560 {lab=GPKB}
N 580 560 580 630 {lab=GPKB}
N 420 560 500 560 {lab=GPKB}
N 500 560 580 560 {lab=GPKB}
N 620 560 720 560 {lab=GPK}
N 0 1000 0 1020 {lab=VDD}
N 0 1220 0 1240 {lab=VSS}
N 0 1050 40 1050 {lab=VDD}
N 0 1190 40 1190 {lab=VSS}
N 0 1080 0 1120 {lab=D1}
N 0 1120 0 1160 {lab=D1}
N -40 1050 -40 1120 {lab=INJ}
N -40 1120 -40 1190 {lab=INJ}
N -140 1120 -40 1120 {lab=INJ}
N 200 1000 200 1020 {lab=VDD}
N 200 1220 200 1240 {lab=VSS}
N 200 1050 240 1050 {lab=VDD}
N 200 1190 240 1190 {lab=VSS}
N 200 1080 200 1120 {lab=D2}
N 200 1120 200 1160 {lab=D2}
N 160 1050 160 1120 {lab=D1}
N 160 1120 160 1190 {lab=D1}
N 0 1120 80 1120 {lab=D1}
N 80 1120 160 1120 {lab=D1}
N 400 1000 400 1020 {lab=VDD}
N 400 1220 400 1240 {lab=VSS}
N 400 1050 440 1050 {lab=VDD}
N 400 1190 440 1190 {lab=VSS}
N 400 1080 400 1120 {lab=D3}
N 400 1120 400 1160 {lab=D3}
N 360 1050 360 1120 {lab=D2}
N 360 1120 360 1190 {lab=D2}
N 200 1120 280 1120 {lab=D2}
N 280 1120 360 1120 {lab=D2}
N 600 1000 600 1020 {lab=VDD}
N 600 1220 600 1240 {lab=VSS}
N 600 1050 640 1050 {lab=VDD}
N 600 1190 640 1190 {lab=VSS}
N 600 1080 600 1120 {lab=D4}
N 600 1120 600 1160 {lab=D4}
N 560 1050 560 1120 {lab=D3}
N 560 1120 560 1190 {lab=D3}
N 400 1120 480 1120 {lab=D3}
N 480 1120 560 1120 {lab=D3}
N 800 1000 800 1020 {lab=VDD}
N 800 1220 800 1240 {lab=VSS}
N 800 1050 840 1050 {lab=VDD}
N 800 1190 840 1190 {lab=VSS}
N 800 1080 800 1120 {lab=BHB}
N 800 1120 800 1160 {lab=BHB}
N 760 1050 760 1120 {lab=D4}
N 760 1120 760 1190 {lab=D4}
N 600 1120 680 1120 {lab=D4}
N 680 1120 760 1120 {lab=D4}
N 1000 1000 1000 1020 {lab=VDD}
N 1000 1220 1000 1240 {lab=VSS}
N 1000 1050 1040 1050 {lab=VDD}
N 1000 1190 1040 1190 {lab=VSS}
N 1000 1080 1000 1120 {lab=BH}
N 1000 1120 1000 1160 {lab=BH}
N 960 1050 960 1120 {lab=BHB}
N 960 1120 960 1190 {lab=BHB}
N 800 1120 900 1120 {lab=BHB}
N 900 1120 960 1120 {lab=BHB}
N 1000 1120 1100 1120 {lab=BH}
N 1900 -140 1940 -140 {lab=VSS}
N 2100 -140 2140 -140 {lab=VPARK}
N 2400 -140 2440 -140 {lab=VSS}
N 2600 -140 2640 -140 {lab=VPARK}
N 1900 -200 1900 -170 {lab=IN}
N 1900 -200 2100 -200 {lab=IN}
N 2100 -200 2100 -170 {lab=IN}
N 2400 -200 2400 -170 {lab=VPARK}
N 2400 -200 2600 -200 {lab=VPARK}
N 2600 -200 2600 -170 {lab=VPARK}
N 1900 -110 1900 -80 {lab=TOP}
N 1900 -80 2000 -80 {lab=TOP}
N 2000 -80 2100 -80 {lab=TOP}
N 2100 -80 2240 -80 {lab=TOP}
N 2240 -80 2400 -80 {lab=TOP}
N 2400 -80 2600 -80 {lab=TOP}
N 2600 -80 2750 -80 {lab=TOP}
N 2100 -110 2100 -80 {lab=TOP}
N 2400 -110 2400 -80 {lab=TOP}
N 2600 -110 2600 -80 {lab=TOP}
N 1660 -200 1760 -200 {lab=IN}
N 1760 -200 1900 -200 {lab=IN}
N 2320 -200 2400 -200 {lab=VPARK}
N 1760 -140 1760 -120 {lab=VSS}
N 2750 -20 2750 0 {lab=VSS}
N 1900 260 1940 260 {lab=VSS}
N 2100 260 2140 260 {lab=VDD}
N 2400 260 2440 260 {lab=VSS}
N 2600 260 2640 260 {lab=VDD}
N 2240 -20 2240 200 {lab=BOT}
N 1900 200 1900 230 {lab=BOT}
N 1900 200 2000 200 {lab=BOT}
N 2000 200 2100 200 {lab=BOT}
N 2100 200 2240 200 {lab=BOT}
N 2240 200 2400 200 {lab=BOT}
N 2400 200 2600 200 {lab=BOT}
N 2600 200 2750 200 {lab=BOT}
N 2100 200 2100 230 {lab=BOT}
N 2400 200 2400 230 {lab=BOT}
N 2600 200 2600 230 {lab=BOT}
N 1900 290 1900 320 {lab=VINJH}
N 1900 320 2100 320 {lab=VINJH}
N 2100 290 2100 320 {lab=VINJH}
N 2400 290 2400 320 {lab=VINJL}
N 2400 320 2600 320 {lab=VINJL}
N 2600 290 2600 320 {lab=VINJL}
N 1800 320 1900 320 {lab=VINJH}
N 2320 320 2400 320 {lab=VINJL}
N 2750 260 2750 280 {lab=VSS}
C {iopin.sym} -560 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -260 0 0 {name=p2 lab=VSS}
C {iopin.sym} -560 -220 0 0 {name=p3 lab=IN}
C {iopin.sym} -560 -180 0 0 {name=p4 lab=VPARK}
C {iopin.sym} -560 -140 0 0 {name=p5 lab=VINJH}
C {iopin.sym} -560 -100 0 0 {name=p6 lab=VINJL}
C {ipin.sym} -560 -60 0 0 {name=p7 lab=INJ}
C {ipin.sym} -560 -20 0 0 {name=p8 lab=PARK}
C {ipin.sym} -560 20 0 0 {name=p9 lab=POR}
C {sg13g2_pr/cap_cmim.sym} 2240 -50 0 0 {name=CINJ model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -140 0 0 {name=MSN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -140 2 1 {name=MSP1 l=0.13u w=0.37u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -140 0 0 {name=MSN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -140 2 1 {name=MSP2 l=0.13u w=0.37u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2750 -50 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1760 -170 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 260 2 1 {name=MBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 260 0 0 {name=MBP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 260 2 1 {name=MBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 260 0 0 {name=MBP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2750 230 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -200 0 0 {name=MPN1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -100 0 0 {name=MPN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 70 0 0 {name=MNN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 70 0 0 {name=MNN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -300 0 0 {name=MP2A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -200 0 0 {name=MP2C l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -100 0 0 {name=MP2B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 70 0 0 {name=MN2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 70 0 0 {name=MN2C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 70 0 0 {name=MN2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 70 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -70 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 70 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -70 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 360 0 0 {name=MP5A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 460 0 0 {name=MP5B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 630 0 0 {name=MN5A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 630 0 0 {name=MN5B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 630 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 490 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 630 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 490 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 1190 0 0 {name=MND1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 1050 0 0 {name=MPD1 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1190 0 0 {name=MND2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 1050 0 0 {name=MPD2 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1190 0 0 {name=MND3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1050 0 0 {name=MPD3 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1190 0 0 {name=MND4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1050 0 0 {name=MPD4 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1190 0 0 {name=MN8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1050 0 0 {name=MP8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1190 0 0 {name=MN9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1050 0 0 {name=MP9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -200 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -40 -200 0 0 {name=l2 lab=POR}
C {lab_pin.sym} 0 -250 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 40 -100 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -40 -100 0 0 {name=l5 lab=PARK}
C {lab_pin.sym} 40 70 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -40 70 0 0 {name=l7 lab=PARK}
C {lab_pin.sym} 0 120 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 240 70 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 160 70 0 0 {name=l10 lab=POR}
C {lab_pin.sym} 200 120 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 300 0 0 1 {name=l12 lab=PARKB}
C {lab_pin.sym} 600 -300 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 520 -300 0 0 {name=l14 lab=POR}
C {lab_pin.sym} 560 -350 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 600 -200 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 520 -200 0 0 {name=l17 lab=PARK}
C {lab_pin.sym} 600 -100 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 520 -100 0 0 {name=l19 lab=GPK}
C {lab_pin.sym} 600 70 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 520 70 0 0 {name=l21 lab=PARK}
C {lab_pin.sym} 560 120 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 800 70 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 70 0 0 {name=l24 lab=POR}
C {lab_pin.sym} 760 120 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1000 70 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 920 70 0 0 {name=l27 lab=GPK}
C {lab_pin.sym} 960 120 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 1180 -120 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1180 120 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1220 -70 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1220 70 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1380 -120 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1380 120 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1420 -70 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1420 70 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1260 0 0 0 {name=l37 lab=GINB}
C {lab_pin.sym} 1480 0 0 1 {name=l38 lab=GIN}
C {lab_pin.sym} 40 360 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} -40 360 0 0 {name=l40 lab=PARKB}
C {lab_pin.sym} 0 310 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 40 460 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} -40 460 0 0 {name=l43 lab=GIN}
C {lab_pin.sym} 40 630 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} -40 630 0 0 {name=l45 lab=PARKB}
C {lab_pin.sym} 0 680 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 240 630 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 160 630 0 0 {name=l48 lab=GIN}
C {lab_pin.sym} 200 680 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 420 440 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 420 680 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 460 490 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 460 630 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 620 440 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 620 680 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 660 490 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 660 630 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 500 560 0 0 {name=l58 lab=GPKB}
C {lab_pin.sym} 720 560 0 1 {name=l59 lab=GPK}
C {lab_pin.sym} 0 1000 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 0 1240 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 40 1050 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 40 1190 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} -140 1120 0 0 {name=l64 lab=INJ}
C {lab_pin.sym} 200 1000 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 200 1240 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 240 1050 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 240 1190 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 400 1000 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 400 1240 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 440 1050 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 440 1190 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 600 1000 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 600 1240 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 640 1050 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 640 1190 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 800 1000 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 800 1240 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 840 1050 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 840 1190 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1000 1000 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1000 1240 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1040 1050 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1040 1190 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 900 1120 0 0 {name=l85 lab=BHB}
C {lab_pin.sym} 1100 1120 0 1 {name=l86 lab=BH}
C {lab_pin.sym} 1860 -140 0 0 {name=l87 lab=GIN}
C {lab_pin.sym} 2060 -140 0 0 {name=l88 lab=GINB}
C {lab_pin.sym} 2360 -140 0 0 {name=l89 lab=GPK}
C {lab_pin.sym} 2560 -140 0 0 {name=l90 lab=GPKB}
C {lab_pin.sym} 1940 -140 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2140 -140 0 1 {name=l92 lab=VPARK}
C {lab_pin.sym} 2440 -140 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 2640 -140 0 1 {name=l94 lab=VPARK}
C {lab_pin.sym} 1660 -200 0 0 {name=l95 lab=IN}
C {lab_pin.sym} 2320 -200 0 0 {name=l96 lab=VPARK}
C {lab_pin.sym} 1760 -120 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 2750 0 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1860 260 0 0 {name=l99 lab=BH}
C {lab_pin.sym} 2060 260 0 0 {name=l100 lab=BHB}
C {lab_pin.sym} 2360 260 0 0 {name=l101 lab=BHB}
C {lab_pin.sym} 2560 260 0 0 {name=l102 lab=BH}
C {lab_pin.sym} 1940 260 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2140 260 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 2440 260 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 2640 260 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 1800 320 0 0 {name=l107 lab=VINJH}
C {lab_pin.sym} 2320 320 0 0 {name=l108 lab=VINJL}
C {lab_pin.sym} 2750 280 0 0 {name=l109 lab=VSS}
C {lab_wire.sym} 0 -150 0 0 {name=w1 lab=SN}
C {lab_wire.sym} 560 -250 0 0 {name=w2 lab=S2}
C {lab_wire.sym} 560 -150 0 0 {name=w3 lab=S3}
C {lab_wire.sym} 660 0 0 0 {name=w4 lab=ENIN}
C {lab_wire.sym} 0 410 0 0 {name=w5 lab=S5}
C {lab_wire.sym} 100 560 0 0 {name=w6 lab=ENPK}
C {lab_wire.sym} 80 1120 0 0 {name=w7 lab=D1}
C {lab_wire.sym} 280 1120 0 0 {name=w8 lab=D2}
C {lab_wire.sym} 480 1120 0 0 {name=w9 lab=D3}
C {lab_wire.sym} 680 1120 0 0 {name=w10 lab=D4}
C {lab_wire.sym} 2000 -80 0 0 {name=w11 lab=TOP}
C {lab_wire.sym} 2000 200 0 0 {name=w12 lab=BOT}
T {top-plate drive, break before make} -140 -560 0 0 0.3 0.3 {}
T {The IN switch closes only once the park switch is off, and the park switch only once the IN switch is off.
POR counts as PARK, so the top plate is parked from power-up whatever the pin does.} -140 -520 0 0 0.2 0.2 {}
T {NOR of PARK and POR, series pMOS doubled.
The POR device sits at VDD, where its channel
never swings, so PARK edges do not couple into POR.} -140 -420 0 0 0.2 0.2 {}
T {NOR of PARK, POR and the park gate,
POR device at VDD again} 600 -420 0 0 0.2 0.2 {}
T {IN switch gates} 1130 -200 0 0 0.2 0.2 {}
T {NOR of PARKB and the IN gate} 40 280 0 0 0.2 0.2 {}
T {park switch gates} 370 360 0 0 0.2 0.2 {}
T {bottom-plate drive, delayed} -140 840 0 0 0.3 0.3 {}
T {Four inverters of L = 1 um hold the bottom plate back, so a reset that raises PARK
and drops INJ at once takes the top plate off IN first.} -140 880 0 0 0.2 0.2 {}
T {long L for delay} -40 1270 0 0 0.2 0.2 {}
T {switch drivers, sharp edges
on the bottom-plate gates} 760 1270 0 0 0.2 0.2 {}
T {capacitor and top-plate switches} 1740 -560 0 0 0.3 0.3 {}
T {share of the
IN line} 1775 -130 0 0 0.2 0.2 {}
T {top-plate wire} 2765 -10 0 0 0.2 0.2 {}
T {to IN, minimum, so off it adds little to IN} 1840 -330 0 0 0.2 0.2 {}
T {0.37 um balances the nMOS charge,
well on VPARK so no VDD well touches IN} 1840 -300 0 0 0.2 0.2 {}
T {to VPARK, same pair} 2340 -300 0 0 0.2 0.2 {}
T {C_INJ, 100 fF with 1.5 fF/um2
and its rim} 1920 -50 0 0 0.2 0.2 {}
T {bottom-plate switches} 1740 100 0 0 0.3 0.3 {}
T {bottom-plate wire} 2765 270 0 0 0.2 0.2 {}
T {to VINJH, settles 100 fF well within 1 ns} 1840 360 0 0 0.2 0.2 {}
T {pMOS twice as wide, the pins span 0.1 V to VDD - 0.2 V} 1840 390 0 0 0.2 0.2 {}
T {to VINJL, same pair} 2340 420 0 0 0.2 0.2 {}
T {inject_unit: one injection capacitor with its switches and drivers} -560 -700 0 0 0.4 0.4 {}
