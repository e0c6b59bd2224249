v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=IN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VPARK}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VINJH}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VINJL}
C {ipin.sym} -400 240 0 0 {name=p7 lab=POR}
C {ipin.sym} -400 280 0 0 {name=p8 lab=PARK}
C {ipin.sym} -400 320 0 0 {name=p9 lab=INJ0}
C {ipin.sym} -400 360 0 0 {name=p10 lab=INJ1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=INJ2}
C {ipin.sym} -400 440 0 0 {name=p12 lab=INJ3}
C {ipin.sym} -400 480 0 0 {name=p13 lab=INJ4}
C {ipin.sym} -400 520 0 0 {name=p14 lab=INJ5}
C {ipin.sym} -400 560 0 0 {name=p15 lab=INJ6}
C {ipin.sym} -400 600 0 0 {name=p16 lab=INJ7}
T {one unit for each pattern bit, INJ0 first, each parked by POR on its own} 0 -180 0 0 0.3 0.3 {}
C {xschem/inject_unit.sym} 0 0 0 0 {name=xunit0}
C {lab_pin.sym} -80 -80 0 0 {name=l1 lab=IN}
C {lab_pin.sym} -80 -60 0 0 {name=l2 lab=VPARK}
C {lab_pin.sym} -80 -40 0 0 {name=l3 lab=VINJH}
C {lab_pin.sym} -80 -20 0 0 {name=l4 lab=VINJL}
C {lab_pin.sym} -80 20 0 0 {name=l5 lab=INJ0}
C {lab_pin.sym} -80 40 0 0 {name=l6 lab=PARK}
C {lab_pin.sym} -80 60 0 0 {name=l65 lab=POR}
C {lab_pin.sym} 80 -80 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 80 80 0 1 {name=l8 lab=VSS}
C {xschem/inject_unit.sym} 400 0 0 0 {name=xunit1}
C {lab_pin.sym} 320 -80 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 320 -60 0 0 {name=l10 lab=VPARK}
C {lab_pin.sym} 320 -40 0 0 {name=l11 lab=VINJH}
C {lab_pin.sym} 320 -20 0 0 {name=l12 lab=VINJL}
C {lab_pin.sym} 320 20 0 0 {name=l13 lab=INJ1}
C {lab_pin.sym} 320 40 0 0 {name=l14 lab=PARK}
C {lab_pin.sym} 320 60 0 0 {name=l66 lab=POR}
C {lab_pin.sym} 480 -80 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 480 80 0 1 {name=l16 lab=VSS}
C {xschem/inject_unit.sym} 800 0 0 0 {name=xunit2}
C {lab_pin.sym} 720 -80 0 0 {name=l17 lab=IN}
C {lab_pin.sym} 720 -60 0 0 {name=l18 lab=VPARK}
C {lab_pin.sym} 720 -40 0 0 {name=l19 lab=VINJH}
C {lab_pin.sym} 720 -20 0 0 {name=l20 lab=VINJL}
C {lab_pin.sym} 720 20 0 0 {name=l21 lab=INJ2}
C {lab_pin.sym} 720 40 0 0 {name=l22 lab=PARK}
C {lab_pin.sym} 720 60 0 0 {name=l67 lab=POR}
C {lab_pin.sym} 880 -80 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 880 80 0 1 {name=l24 lab=VSS}
C {xschem/inject_unit.sym} 1200 0 0 0 {name=xunit3}
C {lab_pin.sym} 1120 -80 0 0 {name=l25 lab=IN}
C {lab_pin.sym} 1120 -60 0 0 {name=l26 lab=VPARK}
C {lab_pin.sym} 1120 -40 0 0 {name=l27 lab=VINJH}
C {lab_pin.sym} 1120 -20 0 0 {name=l28 lab=VINJL}
C {lab_pin.sym} 1120 20 0 0 {name=l29 lab=INJ3}
C {lab_pin.sym} 1120 40 0 0 {name=l30 lab=PARK}
C {lab_pin.sym} 1120 60 0 0 {name=l68 lab=POR}
C {lab_pin.sym} 1280 -80 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1280 80 0 1 {name=l32 lab=VSS}
C {xschem/inject_unit.sym} 1600 0 0 0 {name=xunit4}
C {lab_pin.sym} 1520 -80 0 0 {name=l33 lab=IN}
C {lab_pin.sym} 1520 -60 0 0 {name=l34 lab=VPARK}
C {lab_pin.sym} 1520 -40 0 0 {name=l35 lab=VINJH}
C {lab_pin.sym} 1520 -20 0 0 {name=l36 lab=VINJL}
C {lab_pin.sym} 1520 20 0 0 {name=l37 lab=INJ4}
C {lab_pin.sym} 1520 40 0 0 {name=l38 lab=PARK}
C {lab_pin.sym} 1520 60 0 0 {name=l69 lab=POR}
C {lab_pin.sym} 1680 -80 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1680 80 0 1 {name=l40 lab=VSS}
C {xschem/inject_unit.sym} 2000 0 0 0 {name=xunit5}
C {lab_pin.sym} 1920 -80 0 0 {name=l41 lab=IN}
C {lab_pin.sym} 1920 -60 0 0 {name=l42 lab=VPARK}
C {lab_pin.sym} 1920 -40 0 0 {name=l43 lab=VINJH}
C {lab_pin.sym} 1920 -20 0 0 {name=l44 lab=VINJL}
C {lab_pin.sym} 1920 20 0 0 {name=l45 lab=INJ5}
C {lab_pin.sym} 1920 40 0 0 {name=l46 lab=PARK}
C {lab_pin.sym} 1920 60 0 0 {name=l70 lab=POR}
C {lab_pin.sym} 2080 -80 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2080 80 0 1 {name=l48 lab=VSS}
C {xschem/inject_unit.sym} 2400 0 0 0 {name=xunit6}
C {lab_pin.sym} 2320 -80 0 0 {name=l49 lab=IN}
C {lab_pin.sym} 2320 -60 0 0 {name=l50 lab=VPARK}
C {lab_pin.sym} 2320 -40 0 0 {name=l51 lab=VINJH}
C {lab_pin.sym} 2320 -20 0 0 {name=l52 lab=VINJL}
C {lab_pin.sym} 2320 20 0 0 {name=l53 lab=INJ6}
C {lab_pin.sym} 2320 40 0 0 {name=l54 lab=PARK}
C {lab_pin.sym} 2320 60 0 0 {name=l71 lab=POR}
C {lab_pin.sym} 2480 -80 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 2480 80 0 1 {name=l56 lab=VSS}
C {xschem/inject_unit.sym} 2800 0 0 0 {name=xunit7}
C {lab_pin.sym} 2720 -80 0 0 {name=l57 lab=IN}
C {lab_pin.sym} 2720 -60 0 0 {name=l58 lab=VPARK}
C {lab_pin.sym} 2720 -40 0 0 {name=l59 lab=VINJH}
C {lab_pin.sym} 2720 -20 0 0 {name=l60 lab=VINJL}
C {lab_pin.sym} 2720 20 0 0 {name=l61 lab=INJ7}
C {lab_pin.sym} 2720 40 0 0 {name=l62 lab=PARK}
C {lab_pin.sym} 2720 60 0 0 {name=l72 lab=POR}
C {lab_pin.sym} 2880 -80 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2880 80 0 1 {name=l64 lab=VSS}
