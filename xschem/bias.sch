v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 -200 0 -200 {lab=VDD}
N 240 -200 280 -200 {lab=VDD}
N -60 0 0 0 {lab=VSS}
N 240 0 280 0 {lab=VSS}
N 0 -250 0 -230 {lab=VDD}
N 240 -250 240 -230 {lab=VDD}
N 40 -200 60 -200 {lab=NA}
N 60 -200 200 -200 {lab=NA}
N 40 0 180 0 {lab=NB}
N 180 0 200 0 {lab=NB}
N 0 -170 0 -120 {lab=NA}
N 0 -120 0 -100 {lab=NA}
N 0 -100 0 -30 {lab=NA}
N 0 -120 60 -120 {lab=NA}
N 60 -200 60 -120 {lab=NA}
N 240 -170 240 -120 {lab=NB}
N 240 -120 240 -80 {lab=NB}
N 240 -80 240 -30 {lab=NB}
N 180 -80 240 -80 {lab=NB}
N 180 -80 180 0 {lab=NB}
N 240 30 240 50 {lab=VSS}
N 0 30 0 80 {lab=RS}
N 0 80 0 110 {lab=RS}
N 0 170 0 190 {lab=VSS}
N -110 -100 -60 -100 {lab=NA}
N -60 -100 0 -100 {lab=NA}
N -480 -100 -420 -100 {lab=NAF}
N -420 -100 -260 -100 {lab=NAF}
N -260 -100 -170 -100 {lab=NAF}
N -260 -180 -260 -160 {lab=VDD}
N -420 -180 -420 -160 {lab=VDD}
N 240 -120 300 -120 {lab=NB}
N 300 -120 360 -120 {lab=NB}
N 420 -120 500 -120 {lab=NBF}
N 500 -120 660 -120 {lab=NBF}
N 660 -120 740 -120 {lab=NBF}
N 500 -60 500 -40 {lab=VSS}
N 660 -60 660 -40 {lab=VSS}
N 900 -200 940 -200 {lab=VDD}
N 900 0 940 0 {lab=VSS}
N 1100 -100 1140 -100 {lab=VSS}
N 900 -250 900 -230 {lab=VDD}
N 900 30 900 50 {lab=VSS}
N 900 -170 900 -100 {lab=SU}
N 900 -100 900 -30 {lab=SU}
N 900 -100 980 -100 {lab=SU}
N 980 -100 1060 -100 {lab=SU}
N 1100 -150 1100 -130 {lab=NA}
N 1100 -70 1100 -50 {lab=VSS}
N 1360 -200 1400 -200 {lab=VDD}
N 1360 0 1400 0 {lab=VSS}
N 1360 -250 1360 -230 {lab=VDD}
N 1360 -170 1360 -120 {lab=VBNC}
N 1360 -120 1360 -80 {lab=VBNC}
N 1360 -80 1360 -30 {lab=VBNC}
N 1320 -80 1360 -80 {lab=VBNC}
N 1320 -80 1320 0 {lab=VBNC}
N 1360 30 1360 50 {lab=VSS}
N 1360 -120 1420 -120 {lab=VBNC}
N 1660 -200 1700 -200 {lab=VDD}
N 1660 0 1700 0 {lab=VSS}
N 1660 -250 1660 -230 {lab=VDD}
N 1660 -170 1660 -120 {lab=VCNR}
N 1660 -120 1660 -80 {lab=VCNR}
N 1660 -80 1660 -30 {lab=VCNR}
N 1620 -80 1660 -80 {lab=VCNR}
N 1620 -80 1620 0 {lab=VCNR}
N 1660 -120 1720 -120 {lab=VCNR}
N -60 300 0 300 {lab=VDD}
N 0 400 40 400 {lab=VDD}
N 0 560 40 560 {lab=VSS}
N 0 660 40 660 {lab=VSS}
N 0 250 0 270 {lab=VDD}
N 0 330 0 350 {lab=PDCR}
N 0 350 0 370 {lab=PDCR}
N 0 430 0 480 {lab=IBR}
N 0 480 0 530 {lab=IBR}
N 40 300 100 300 {lab=IBR}
N 100 300 100 480 {lab=IBR}
N 0 480 100 480 {lab=IBR}
N 0 590 0 610 {lab=KR}
N 0 610 0 630 {lab=KR}
N 0 690 0 710 {lab=VSS}
N -150 480 -80 480 {lab=IBR}
N -80 480 0 480 {lab=IBR}
N -380 480 -300 480 {lab=IBRF}
N -300 480 -210 480 {lab=IBRF}
N -300 400 -300 420 {lab=VDD}
N 420 400 460 400 {lab=VDD}
N 420 560 460 560 {lab=VSS}
N 420 660 460 660 {lab=VSS}
N 420 350 420 370 {lab=VDD}
N 420 430 420 460 {lab=VBPCR}
N 420 460 420 480 {lab=VBPCR}
N 420 480 420 530 {lab=VBPCR}
N 380 480 420 480 {lab=VBPCR}
N 380 400 380 480 {lab=VBPCR}
N 420 590 420 610 {lab=KRC}
N 420 610 420 630 {lab=KRC}
N 420 690 420 710 {lab=VSS}
N 420 460 480 460 {lab=VBPCR}
N 780 560 820 560 {lab=VSS}
N 780 660 820 660 {lab=VSS}
N 780 590 780 610 {lab=KCSA1}
N 780 610 780 630 {lab=KCSA1}
N 780 690 780 710 {lab=VSS}
N 780 480 780 530 {lab=IB_CSA}
N 1000 560 1040 560 {lab=VSS}
N 1000 660 1040 660 {lab=VSS}
N 1000 590 1000 610 {lab=KCSA2}
N 1000 610 1000 630 {lab=KCSA2}
N 1000 690 1000 710 {lab=VSS}
N 1000 480 1000 530 {lab=IB_CSA}
N 1220 560 1260 560 {lab=VSS}
N 1220 660 1260 660 {lab=VSS}
N 1220 590 1220 610 {lab=KDIFF}
N 1220 610 1220 630 {lab=KDIFF}
N 1220 690 1220 710 {lab=VSS}
N 1220 480 1220 530 {lab=IB_DIFF}
N 1440 560 1480 560 {lab=VSS}
N 1440 660 1480 660 {lab=VSS}
N 1440 590 1440 610 {lab=KBT1}
N 1440 610 1440 630 {lab=KBT1}
N 1440 690 1440 710 {lab=VSS}
N 1440 480 1440 530 {lab=IB_BT1}
N 1660 560 1700 560 {lab=VSS}
N 1660 660 1700 660 {lab=VSS}
N 1660 590 1660 610 {lab=KBT2}
N 1660 610 1660 630 {lab=KBT2}
N 1660 690 1660 710 {lab=VSS}
N 1660 480 1660 530 {lab=IB_BT2}
N 1880 560 1920 560 {lab=VSS}
N 1880 660 1920 660 {lab=VSS}
N 1880 590 1880 610 {lab=KFAST}
N 1880 610 1880 630 {lab=KFAST}
N 1880 690 1880 710 {lab=VSS}
N 1880 480 1880 530 {lab=IB_FAST}
N 780 480 1000 480 {lab=IB_CSA}
N 0 1000 40 1000 {lab=VDD}
N 0 1100 40 1100 {lab=VDD}
N 0 950 0 970 {lab=VDD}
N 0 1030 0 1050 {lab=SLA1}
N 0 1050 0 1070 {lab=SLA1}
N 0 1130 0 1170 {lab=VIN_REF}
N 220 1000 260 1000 {lab=VDD}
N 220 1100 260 1100 {lab=VDD}
N 220 950 220 970 {lab=VDD}
N 220 1030 220 1050 {lab=SLA2}
N 220 1050 220 1070 {lab=SLA2}
N 220 1130 220 1170 {lab=VIN_REF}
N 440 1000 480 1000 {lab=VDD}
N 440 1100 480 1100 {lab=VDD}
N 440 950 440 970 {lab=VDD}
N 440 1030 440 1050 {lab=SLA3}
N 440 1050 440 1070 {lab=SLA3}
N 440 1130 440 1170 {lab=VIN_REF}
N 660 1000 700 1000 {lab=VDD}
N 660 1100 700 1100 {lab=VDD}
N 660 950 660 970 {lab=VDD}
N 660 1030 660 1050 {lab=SLA4}
N 660 1050 660 1070 {lab=SLA4}
N 660 1130 660 1170 {lab=VIN_REF}
N 0 1170 120 1170 {lab=VIN_REF}
N 120 1170 220 1170 {lab=VIN_REF}
N 220 1170 440 1170 {lab=VIN_REF}
N 440 1170 660 1170 {lab=VIN_REF}
N 660 1170 760 1170 {lab=VIN_REF}
N 760 1170 900 1170 {lab=VIN_REF}
N 0 1260 40 1260 {lab=VSS}
N -60 1360 0 1360 {lab=VSS}
N 0 1170 0 1230 {lab=VIN_REF}
N 0 1290 0 1310 {lab=DRA}
N 0 1310 0 1330 {lab=DRA}
N 0 1390 0 1430 {lab=SRA}
N 40 1360 120 1360 {lab=VIN_REF}
N 120 1170 120 1360 {lab=VIN_REF}
N 760 1230 760 1250 {lab=VSS}
N 1200 1000 1240 1000 {lab=VDD}
N 1200 1100 1240 1100 {lab=VDD}
N 1200 950 1200 970 {lab=VDD}
N 1200 1030 1200 1050 {lab=SLP1}
N 1200 1050 1200 1070 {lab=SLP1}
N 1200 1130 1200 1170 {lab=VPARK}
N 1420 1000 1460 1000 {lab=VDD}
N 1420 1100 1460 1100 {lab=VDD}
N 1420 950 1420 970 {lab=VDD}
N 1420 1030 1420 1050 {lab=SLP2}
N 1420 1050 1420 1070 {lab=SLP2}
N 1420 1130 1420 1170 {lab=VPARK}
N 1640 1000 1680 1000 {lab=VDD}
N 1640 1100 1680 1100 {lab=VDD}
N 1640 950 1640 970 {lab=VDD}
N 1640 1030 1640 1050 {lab=SLP3}
N 1640 1050 1640 1070 {lab=SLP3}
N 1640 1130 1640 1170 {lab=VPARK}
N 1860 1000 1900 1000 {lab=VDD}
N 1860 1100 1900 1100 {lab=VDD}
N 1860 950 1860 970 {lab=VDD}
N 1860 1030 1860 1050 {lab=SLP4}
N 1860 1050 1860 1070 {lab=SLP4}
N 1860 1130 1860 1170 {lab=VPARK}
N 1200 1170 1320 1170 {lab=VPARK}
N 1320 1170 1420 1170 {lab=VPARK}
N 1420 1170 1640 1170 {lab=VPARK}
N 1640 1170 1860 1170 {lab=VPARK}
N 1860 1170 1960 1170 {lab=VPARK}
N 1960 1170 2100 1170 {lab=VPARK}
N 1200 1260 1240 1260 {lab=VSS}
N 1140 1360 1200 1360 {lab=VSS}
N 1200 1170 1200 1230 {lab=VPARK}
N 1200 1290 1200 1310 {lab=DRP}
N 1200 1310 1200 1330 {lab=DRP}
N 1200 1390 1200 1430 {lab=SRP}
N 1240 1360 1320 1360 {lab=VPARK}
N 1320 1170 1320 1360 {lab=VPARK}
N 1960 1230 1960 1250 {lab=VSS}
N 1600 1700 1640 1700 {lab=VDD}
N 1600 1800 1640 1800 {lab=VDD}
N 1600 1650 1600 1670 {lab=VDD}
N 1600 1730 1600 1750 {lab=SLW1}
N 1600 1750 1600 1770 {lab=SLW1}
N 1600 1830 1600 1870 {lab=VWELL}
N 1600 1870 1720 1870 {lab=VWELL}
N 1720 1870 1820 1870 {lab=VWELL}
N 1820 1870 2000 1870 {lab=VWELL}
N 2000 1870 2060 1870 {lab=VWELL}
N 1600 1960 1640 1960 {lab=VSS}
N 1540 2060 1600 2060 {lab=VSS}
N 1600 1870 1600 1930 {lab=VWELL}
N 1600 1990 1600 2010 {lab=DRW}
N 1600 2010 1600 2030 {lab=DRW}
N 1600 2090 1600 2130 {lab=SRW}
N 1640 2060 1720 2060 {lab=VWELL}
N 1720 1870 1720 2060 {lab=VWELL}
N 1820 1930 1820 1950 {lab=VSS}
N 2000 1960 2040 1960 {lab=VWELL}
N 2000 1870 2000 1930 {lab=VWELL}
N 2000 1990 2000 2020 {lab=VFB}
N 1960 2020 2000 2020 {lab=VFB}
N 1960 1960 1960 2020 {lab=VFB}
N 2000 2020 2000 2060 {lab=VFB}
N 2000 2060 2120 2060 {lab=VFB}
N 2120 2060 2200 2060 {lab=VFB}
N 2120 2120 2120 2140 {lab=VSS}
N 0 2500 40 2500 {lab=VDD}
N -60 2700 0 2700 {lab=VSS}
N 180 2500 240 2500 {lab=VDD}
N 240 2700 280 2700 {lab=VSS}
N 480 2500 520 2500 {lab=VDD}
N 420 2700 480 2700 {lab=VSS}
N 720 2700 760 2700 {lab=VSS}
N 0 2450 0 2470 {lab=VDD}
N 240 2450 240 2470 {lab=VDD}
N 480 2450 480 2470 {lab=VDD}
N 0 2730 0 2750 {lab=VSS}
N 240 2730 240 2750 {lab=VSS}
N 480 2730 480 2750 {lab=VSS}
N 720 2730 720 2750 {lab=VSS}
N 0 2530 0 2600 {lab=FA}
N 0 2600 0 2670 {lab=FA}
N 40 2700 60 2700 {lab=FA}
N 60 2700 130 2700 {lab=FA}
N 130 2700 200 2700 {lab=FA}
N 0 2600 60 2600 {lab=FA}
N 60 2600 60 2700 {lab=FA}
N 240 2530 240 2600 {lab=FB1}
N 240 2600 240 2670 {lab=FB1}
N 280 2500 300 2500 {lab=FB1}
N 300 2500 440 2500 {lab=FB1}
N 240 2600 300 2600 {lab=FB1}
N 300 2500 300 2550 {lab=FB1}
N 300 2550 300 2600 {lab=FB1}
N 480 2530 480 2600 {lab=FC}
N 480 2600 480 2670 {lab=FC}
N 520 2700 540 2700 {lab=FC}
N 540 2700 610 2700 {lab=FC}
N 610 2700 680 2700 {lab=FC}
N 480 2600 540 2600 {lab=FC}
N 540 2600 540 2700 {lab=FC}
N 720 2630 720 2670 {lab=VFB}
N 1100 2450 1140 2450 {lab=VDD}
N 1100 2550 1140 2550 {lab=VDD}
N 1100 2400 1100 2420 {lab=VDD}
N 1100 2480 1100 2500 {lab=PO1}
N 1100 2500 1100 2520 {lab=PO1}
N 1100 2580 1100 2640 {lab=PC}
N 1100 2640 1160 2640 {lab=PC}
N 1160 2640 1220 2640 {lab=PC}
N 1100 2640 1100 2700 {lab=PC}
N 1100 2760 1100 2780 {lab=VSS}
N 1340 2570 1380 2570 {lab=VDD}
N 1340 2710 1380 2710 {lab=VSS}
N 1340 2520 1340 2540 {lab=VDD}
N 1340 2740 1340 2760 {lab=VSS}
N 1340 2600 1340 2640 {lab=PN}
N 1340 2640 1340 2680 {lab=PN}
N 1300 2570 1300 2640 {lab=PC}
N 1300 2640 1300 2710 {lab=PC}
N 1220 2640 1300 2640 {lab=PC}
N 1540 2570 1580 2570 {lab=VDD}
N 1540 2710 1580 2710 {lab=VSS}
N 1540 2520 1540 2540 {lab=VDD}
N 1540 2740 1540 2760 {lab=VSS}
N 1540 2600 1540 2640 {lab=PO2}
N 1540 2640 1540 2680 {lab=PO2}
N 1500 2570 1500 2640 {lab=PN}
N 1500 2640 1500 2710 {lab=PN}
N 1340 2640 1420 2640 {lab=PN}
N 1420 2640 1500 2640 {lab=PN}
N 1740 2570 1780 2570 {lab=VDD}
N 1740 2710 1780 2710 {lab=VSS}
N 1740 2520 1740 2540 {lab=VDD}
N 1740 2740 1740 2760 {lab=VSS}
N 1740 2600 1740 2640 {lab=POR}
N 1740 2640 1740 2680 {lab=POR}
N 1700 2570 1700 2640 {lab=PO2}
N 1700 2640 1700 2710 {lab=PO2}
N 1540 2640 1620 2640 {lab=PO2}
N 1620 2640 1700 2640 {lab=PO2}
N 1740 2640 1920 2640 {lab=POR}
N 1920 2640 2040 2640 {lab=POR}
N 1920 2700 1920 2720 {lab=VSS}
N 0 1490 0 1510 {lab=VSS}
N -60 1460 0 1460 {lab=VSS}
N 40 1460 120 1460 {lab=VIN_REF}
N 120 1360 120 1460 {lab=VIN_REF}
N 1200 1490 1200 1510 {lab=VSS}
N 1140 1460 1200 1460 {lab=VSS}
N 1240 1460 1320 1460 {lab=VPARK}
N 1320 1360 1320 1460 {lab=VPARK}
N 1600 2190 1600 2210 {lab=VSS}
N 1540 2160 1600 2160 {lab=VSS}
N 1640 2160 1720 2160 {lab=VWELL}
N 1720 2060 1720 2160 {lab=VWELL}
N 1660 30 1660 70 {lab=N5A}
N 1660 130 1660 170 {lab=N5B}
N 1660 230 1660 270 {lab=N5C}
N 1660 330 1660 350 {lab=VSS}
N 1620 0 1620 100 {lab=VCNR}
N 1620 100 1620 200 {lab=VCNR}
N 1620 200 1620 300 {lab=VCNR}
N 1660 100 1700 100 {lab=VSS}
N 1660 200 1700 200 {lab=VSS}
N 1660 300 1700 300 {lab=VSS}
C {iopin.sym} -1000 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 -160 0 0 {name=p2 lab=VSS}
C {opin.sym} -1000 -120 0 0 {name=p3 lab=POR}
C {opin.sym} -1000 -80 0 0 {name=p4 lab=VIN_REF}
C {opin.sym} -1000 0 0 0 {name=p6 lab=VPARK}
C {opin.sym} -1000 40 0 0 {name=p7 lab=VFB}
C {opin.sym} -1000 80 0 0 {name=p8 lab=VWELL}
C {iopin.sym} -1000 120 0 0 {name=p9 lab=IB_CSA}
C {iopin.sym} -1000 160 0 0 {name=p10 lab=IB_DIFF}
C {iopin.sym} -1000 200 0 0 {name=p11 lab=IB_BT1}
C {iopin.sym} -1000 240 0 0 {name=p12 lab=IB_BT2}
C {iopin.sym} -1000 280 0 0 {name=p13 lab=IB_FAST}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MN1 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 0 0 1 {name=MN2 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 140 0 0 {name=RS w=1e-6 l=29u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -200 0 1 {name=MP1 l=4u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -200 0 0 {name=MP2 l=4u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -200 0 0 {name=MSU1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MSU2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -100 0 0 {name=MSU3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -200 0 0 {name=MPB l=4u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 0 0 0 {name=MNBC l=1u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -200 0 0 {name=MPCN l=4u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 0 0 0 {name=MN5R l=0.15u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 560 0 0 {name=MKCSA1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 660 0 0 {name=MSCSA1 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 560 0 0 {name=MKCSA2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 660 0 0 {name=MSCSA2 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 560 0 0 {name=MKR l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 660 0 0 {name=MSR l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 560 0 0 {name=MKRC l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=MSRC l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 300 0 1 {name=MPDR l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 400 0 0 {name=MPDCR l=0.3u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPCR l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 560 0 0 {name=MKDIFF l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=MSDIFF l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 560 0 0 {name=MKBT1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 660 0 0 {name=MSBT1 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 560 0 0 {name=MKBT2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 660 0 0 {name=MSBT2 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 560 0 0 {name=MKFAST l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 660 0 0 {name=MSFAST l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 1000 0 0 {name=MPLA1 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 1100 0 0 {name=MPLCA1 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 1260 0 0 {name=MR2A l=0.15u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 1360 0 1 {name=MR1A l=0.15u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1000 0 0 {name=MPLP1 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1100 0 0 {name=MPLCP1 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MPLP2 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MPLCP2 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1000 0 0 {name=MPLP3 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1100 0 0 {name=MPLCP3 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1000 0 0 {name=MPLP4 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1100 0 0 {name=MPLCP4 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1260 0 0 {name=MR2P l=0.15u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1360 0 1 {name=MR1P l=0.15u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 1700 0 0 {name=MPLW1 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 1800 0 0 {name=MPLCW1 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1960 0 0 {name=MR2W l=0.15u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 2060 0 1 {name=MR1W l=0.15u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1960 1200 0 0 {name=CPARK model=cap_cmim w=36.4u l=36.4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1820 1900 0 0 {name=CWELL model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2120 2090 0 0 {name=CFB model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1960 0 0 {name=MFR l=20u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 2500 0 0 {name=MFA l=4u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 2700 0 1 {name=MFAD l=1u w=10u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2700 0 0 {name=MFB l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2500 0 1 {name=MFBD l=1u w=10u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2500 0 0 {name=MFC l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2700 0 1 {name=MFCD l=1u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2700 0 0 {name=MFI l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2450 0 0 {name=MPO1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2550 0 0 {name=MPO2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 2730 0 0 {name=CPOR model=cap_cmim w=36.4u l=36.4u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2570 0 0 {name=MI1P l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2710 0 0 {name=MI1N l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 2570 0 0 {name=MI2P l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 2710 0 0 {name=MI2N l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 2570 0 0 {name=MI3P l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 2710 0 0 {name=MI3N l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 760 1200 0 0 {name=CPV model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1920 2670 0 0 {name=CPORW model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 390 -120 3 0 {name=RNB w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 500 -90 0 0 {name=CNB1 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 660 -90 0 0 {name=CNB2 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -140 -100 1 0 {name=RNA w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -260 -130 2 0 {name=CNA1 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -420 -130 2 0 {name=CNA2 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -180 480 1 0 {name=RIB w=0.5e-6 l=400e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -300 450 2 0 {name=CIB model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MPLA2 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=MPLCA2 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1000 0 0 {name=MPLA3 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1100 0 0 {name=MPLCA3 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1000 0 0 {name=MPLA4 l=2u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1100 0 0 {name=MPLCA4 l=0.3u w=6.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -200 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 280 -200 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 0 -250 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 240 -250 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 240 50 0 0 {name=l7 lab=VSS}
C {lab_wire.sym} 0 80 0 0 {name=w1 lab=RS}
C {lab_pin.sym} 0 190 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} -260 -180 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -420 -180 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -480 -100 0 0 {name=l11 lab=NAF}
C {lab_pin.sym} -60 -100 0 0 {name=l12 lab=NA}
C {lab_pin.sym} 500 -40 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 660 -40 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 740 -120 0 1 {name=l15 lab=NBF}
C {lab_pin.sym} 300 -120 0 1 {name=l16 lab=NB}
C {lab_pin.sym} 940 -200 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 940 0 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1140 -100 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 900 -250 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 860 -200 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 900 50 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1100 -150 0 0 {name=l24 lab=NA}
C {lab_pin.sym} 1100 -50 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1400 -200 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1400 0 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1360 -250 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 1320 -200 0 0 {name=l29 lab=NA}
C {lab_pin.sym} 1360 50 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1420 -120 0 1 {name=l31 lab=VBNC}
C {lab_pin.sym} 1700 -200 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1700 0 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1660 -250 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1620 -200 0 0 {name=l35 lab=NAF}
C {lab_pin.sym} 1720 -120 0 1 {name=l37 lab=VCNR}
C {lab_pin.sym} -60 300 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 40 400 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 40 560 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 40 660 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 0 250 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} -40 400 0 0 {name=l43 lab=VBPCR}
C {lab_pin.sym} -40 560 0 0 {name=l44 lab=VBNC}
C {lab_pin.sym} -40 660 0 0 {name=l45 lab=NBF}
C {lab_pin.sym} 0 710 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} -300 400 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} -380 480 0 0 {name=l48 lab=IBRF}
C {lab_pin.sym} 460 400 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 460 560 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 460 660 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 420 350 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 380 560 0 0 {name=l53 lab=VBNC}
C {lab_pin.sym} 380 660 0 0 {name=l54 lab=NBF}
C {lab_pin.sym} 420 710 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 480 460 0 1 {name=l56 lab=VBPCR}
C {lab_pin.sym} 820 560 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 820 660 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 740 560 0 0 {name=l59 lab=VBNC}
C {lab_pin.sym} 740 660 0 0 {name=l60 lab=NBF}
C {lab_pin.sym} 780 710 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1040 560 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1040 660 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 960 560 0 0 {name=l64 lab=VBNC}
C {lab_pin.sym} 960 660 0 0 {name=l65 lab=NBF}
C {lab_pin.sym} 1000 710 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1000 480 0 1 {name=l67 lab=IB_CSA}
C {lab_pin.sym} 1260 560 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1260 660 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1180 560 0 0 {name=l70 lab=VBNC}
C {lab_pin.sym} 1180 660 0 0 {name=l71 lab=NBF}
C {lab_pin.sym} 1220 710 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 1220 480 0 1 {name=l73 lab=IB_DIFF}
C {lab_pin.sym} 1480 560 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1480 660 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1400 560 0 0 {name=l76 lab=VBNC}
C {lab_pin.sym} 1400 660 0 0 {name=l77 lab=NBF}
C {lab_pin.sym} 1440 710 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1440 480 0 1 {name=l79 lab=IB_BT1}
C {lab_pin.sym} 1700 560 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1700 660 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1620 560 0 0 {name=l82 lab=VBNC}
C {lab_pin.sym} 1620 660 0 0 {name=l83 lab=NBF}
C {lab_pin.sym} 1660 710 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1660 480 0 1 {name=l85 lab=IB_BT2}
C {lab_pin.sym} 1920 560 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1920 660 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1840 560 0 0 {name=l88 lab=VBNC}
C {lab_pin.sym} 1840 660 0 0 {name=l89 lab=NBF}
C {lab_pin.sym} 1880 710 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1880 480 0 1 {name=l91 lab=IB_FAST}
C {lab_pin.sym} 40 1000 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 40 1100 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 0 950 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} -40 1000 0 0 {name=l95 lab=IBRF}
C {lab_pin.sym} -40 1100 0 0 {name=l96 lab=VBPCR}
C {lab_pin.sym} 260 1000 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 260 1100 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 220 950 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 180 1000 0 0 {name=l100 lab=IBRF}
C {lab_pin.sym} 180 1100 0 0 {name=l101 lab=VBPCR}
C {lab_pin.sym} 480 1000 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 480 1100 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 440 950 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 400 1000 0 0 {name=l105 lab=IBRF}
C {lab_pin.sym} 400 1100 0 0 {name=l106 lab=VBPCR}
C {lab_pin.sym} 700 1000 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 700 1100 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 660 950 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 620 1000 0 0 {name=l110 lab=IBRF}
C {lab_pin.sym} 620 1100 0 0 {name=l111 lab=VBPCR}
C {lab_pin.sym} 900 1170 0 1 {name=l112 lab=VIN_REF}
C {lab_pin.sym} 40 1260 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} -60 1360 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} -40 1260 0 0 {name=l115 lab=VCNR}
C {lab_pin.sym} 760 1250 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1240 1000 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 1240 1100 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1200 950 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 1160 1000 0 0 {name=l121 lab=IBRF}
C {lab_pin.sym} 1160 1100 0 0 {name=l122 lab=VBPCR}
C {lab_pin.sym} 1460 1000 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1460 1100 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 1420 950 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1380 1000 0 0 {name=l126 lab=IBRF}
C {lab_pin.sym} 1380 1100 0 0 {name=l127 lab=VBPCR}
C {lab_pin.sym} 1680 1000 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 1680 1100 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1640 950 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 1600 1000 0 0 {name=l131 lab=IBRF}
C {lab_pin.sym} 1600 1100 0 0 {name=l132 lab=VBPCR}
C {lab_pin.sym} 1900 1000 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1900 1100 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 1860 950 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 1820 1000 0 0 {name=l136 lab=IBRF}
C {lab_pin.sym} 1820 1100 0 0 {name=l137 lab=VBPCR}
C {lab_pin.sym} 2100 1170 0 1 {name=l138 lab=VPARK}
C {lab_pin.sym} 1240 1260 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1140 1360 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 1160 1260 0 0 {name=l141 lab=VCNR}
C {lab_pin.sym} 1960 1250 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1640 1700 0 1 {name=l176 lab=VDD}
C {lab_pin.sym} 1640 1800 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 1600 1650 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} 1560 1700 0 0 {name=l179 lab=IBRF}
C {lab_pin.sym} 1560 1800 0 0 {name=l180 lab=VBPCR}
C {lab_pin.sym} 1640 1960 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 1540 2060 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 1560 1960 0 0 {name=l183 lab=VCNR}
C {lab_pin.sym} 1820 1950 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 2040 1960 0 1 {name=l186 lab=VWELL}
C {lab_pin.sym} 2120 2140 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 2200 2060 0 1 {name=l188 lab=VFB}
C {lab_pin.sym} 2060 1870 0 1 {name=l189 lab=VWELL}
C {lab_pin.sym} 40 2500 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} -60 2700 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 180 2500 0 0 {name=l192 lab=VDD}
C {lab_pin.sym} 280 2700 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 520 2500 0 1 {name=l194 lab=VDD}
C {lab_pin.sym} 420 2700 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 760 2700 0 1 {name=l196 lab=VSS}
C {lab_pin.sym} 0 2450 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 240 2450 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} 480 2450 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 0 2750 0 0 {name=l200 lab=VSS}
C {lab_pin.sym} 240 2750 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 480 2750 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 720 2750 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} -40 2500 0 0 {name=l204 lab=NAF}
C {lab_pin.sym} 300 2550 0 1 {name=l205 lab=FB1}
C {lab_pin.sym} 720 2630 0 1 {name=l206 lab=VFB}
C {lab_pin.sym} 1140 2450 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 1140 2550 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 1100 2400 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 1060 2450 0 0 {name=l210 lab=FB1}
C {lab_pin.sym} 1060 2550 0 0 {name=l211 lab=FB1}
C {lab_pin.sym} 1100 2780 0 0 {name=l212 lab=VSS}
C {lab_pin.sym} 1380 2570 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 1380 2710 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 1340 2520 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 1340 2760 0 0 {name=l216 lab=VSS}
C {lab_pin.sym} 1580 2570 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 1580 2710 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 1540 2520 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 1540 2760 0 0 {name=l220 lab=VSS}
C {lab_pin.sym} 1780 2570 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 1780 2710 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 1740 2520 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 1740 2760 0 0 {name=l224 lab=VSS}
C {lab_pin.sym} 2040 2640 0 1 {name=l225 lab=POR}
C {lab_pin.sym} 1920 2720 0 0 {name=l226 lab=VSS}
C {lab_wire.sym} 980 -100 0 0 {name=w2 lab=SU}
C {lab_wire.sym} 0 350 0 0 {name=w3 lab=PDCR}
C {lab_wire.sym} -80 480 0 0 {name=w4 lab=IBR}
C {lab_wire.sym} 0 610 0 0 {name=w5 lab=KR}
C {lab_wire.sym} 420 610 0 0 {name=w6 lab=KRC}
C {lab_wire.sym} 780 610 0 0 {name=w7 lab=KCSA1}
C {lab_wire.sym} 1000 610 0 0 {name=w8 lab=KCSA2}
C {lab_wire.sym} 1220 610 0 0 {name=w9 lab=KDIFF}
C {lab_wire.sym} 1440 610 0 0 {name=w10 lab=KBT1}
C {lab_wire.sym} 1660 610 0 0 {name=w11 lab=KBT2}
C {lab_wire.sym} 1880 610 0 0 {name=w12 lab=KFAST}
C {lab_wire.sym} 0 1050 0 0 {name=w13 lab=SLA1}
C {lab_wire.sym} 220 1050 0 0 {name=w14 lab=SLA2}
C {lab_wire.sym} 440 1050 0 0 {name=w15 lab=SLA3}
C {lab_wire.sym} 660 1050 0 0 {name=w16 lab=SLA4}
C {lab_wire.sym} 0 1310 0 0 {name=w17 lab=DRA}
C {lab_wire.sym} 1200 1050 0 0 {name=w18 lab=SLP1}
C {lab_wire.sym} 1420 1050 0 0 {name=w19 lab=SLP2}
C {lab_wire.sym} 1640 1050 0 0 {name=w20 lab=SLP3}
C {lab_wire.sym} 1860 1050 0 0 {name=w21 lab=SLP4}
C {lab_wire.sym} 1200 1310 0 0 {name=w22 lab=DRP}
C {lab_wire.sym} 1600 1750 0 0 {name=w29 lab=SLW1}
C {lab_wire.sym} 1600 2010 0 0 {name=w30 lab=DRW}
C {lab_wire.sym} 130 2700 0 0 {name=w31 lab=FA}
C {lab_wire.sym} 610 2700 0 0 {name=w32 lab=FC}
C {lab_wire.sym} 1100 2500 0 0 {name=w33 lab=PO1}
C {lab_wire.sym} 1160 2640 0 0 {name=w34 lab=PC}
C {lab_wire.sym} 1420 2640 0 0 {name=w35 lab=PN}
C {lab_wire.sym} 1620 2640 0 0 {name=w36 lab=PO2}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 1460 0 1 {name=MR1A2 l=0.15u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 1460 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 0 1510 0 0 {name=l228 lab=VSS}
C {lab_wire.sym} 0 1410 0 0 {name=w37 lab=SRA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1460 0 1 {name=MR1P2 l=0.15u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1460 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 1200 1510 0 0 {name=l230 lab=VSS}
C {lab_wire.sym} 1200 1410 0 0 {name=w38 lab=SRP}
C {lab_pin.sym} 0 2210 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 2160 0 1 {name=MR1W2 l=0.15u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 2160 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 1600 2210 0 0 {name=l234 lab=VSS}
C {lab_wire.sym} 1600 2110 0 0 {name=w40 lab=SRW}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 100 0 0 {name=MN5RB l=0.15u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 100 0 1 {name=l5r0 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 200 0 0 {name=MN5RC l=0.15u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 200 0 1 {name=l5r1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 300 0 0 {name=MN5RD l=0.15u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 300 0 1 {name=l5r2 lab=VSS}
C {lab_pin.sym} 1660 350 0 0 {name=l5r3 lab=VSS}
T {core, 10 uA} 300 40 0 0 0.2 0.2 {}
T {4 x MN1} -160 60 0 0 0.2 0.2 {}
T {sets g_m of MN2} 100 160 0 0 0.2 0.2 {}
T {NA filter, returned to VDD} -440 -40 0 0 0.2 0.2 {}
T {NB filter, 207 kOhm
and 20 pF, 4 us} 480 -220 0 0 0.2 0.2 {}
T {weak pull-up} 980 -260 0 0 0.2 0.2 {}
T {kick} 1160 -40 0 0 0.2 0.2 {}
T {cascode gate diode} 1300 70 0 0 0.2 0.2 {}
T {reference legs filter,
10 pF to VDD} -420 520 0 0 0.2 0.2 {}
T {copy of MPD} 130 290 0 0 0.2 0.2 {}
T {copy of the IB_CSA
path at half size} 100 550 0 0 0.2 0.2 {}
T {copy of MPC} 480 330 0 0 0.2 0.2 {}
T {IB_CSA, 2 units} 800 410 0 0 0.2 0.2 {}
T {wire} 775 1240 0 0 0.2 0.2 {}
T {VIN_REF, 4 x 12.5 uA, copies of MS1 fingers} -60 900 0 0 0.2 0.2 {}
T {copy of M2, 4 fingers} -250 1220 0 0 0.2 0.2 {}
T {copy of M1 at 1/20, two stacked
8-finger units, quieter reference} -250 1410 0 0 0.2 0.2 {}
T {2 pF} 1975 1250 0 0 0.2 0.2 {}
T {VPARK, 50 uA, 0.5 mS} 1140 900 0 0 0.2 0.2 {}
T {copy of M2} 1030 1220 0 0 0.2 0.2 {}
T {copy of M1 at 1/20} 1030 1410 0 0 0.2 0.2 {}
T {VWELL, 12.5 uA} 1540 1600 0 0 0.2 0.2 {}
T {copy of M2} 1430 1920 0 0 0.2 0.2 {}
T {copy of M1 at 1/80} 1430 2110 0 0 0.2 0.2 {}
T {copies of M_F as fingers} 2060 1920 0 0 0.2 0.2 {}
T {divide by 20,
0.5 um fingers} -200 2760 0 0 0.2 0.2 {}
T {divide by 20} 200 2370 0 0 0.2 0.2 {}
T {divide by 4} 440 2810 0 0 0.2 0.2 {}
T {6 nA} 780 2750 0 0 0.2 0.2 {}
T {12 nA, POR about 100 us} 1160 2370 0 0 0.2 0.2 {}
T {2 pF} 1115 2780 0 0 0.2 0.2 {}
T {POR buffer, L 1 um: a slow edge on the reset switches} 1260 2450 0 0 0.2 0.2 {}
T {POR line to the CSA and the eight
injection units, wire} 1840 2750 0 0 0.2 0.2 {}
T {bias: constant-gm reference, start-up, current outputs, reference legs and power-on pulse} -1000 -420 0 0 0.4 0.4 {}
T {copy of M5, four stacked 4-finger stages,
the area against flicker on VCNR} 1720 140 0 0 0.2 0.2 {}
