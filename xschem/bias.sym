v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=POR dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=VIN_REF dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=VPARK dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=VFB dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=VWELL dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=IB_CSA dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=IB_DIFF dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=IB_BT1 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=IB_BT2 dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=IB_FAST dir=inout}
T {POR} 75 -125 0 1 0.15 0.15 {}
T {VIN_REF} 75 -105 0 1 0.15 0.15 {}
T {VPARK} 75 -65 0 1 0.15 0.15 {}
T {VFB} 75 -45 0 1 0.15 0.15 {}
T {VWELL} 75 -25 0 1 0.15 0.15 {}
T {IB_CSA} 75 -5 0 1 0.15 0.15 {}
T {IB_DIFF} 75 15 0 1 0.15 0.15 {}
T {IB_BT1} 75 35 0 1 0.15 0.15 {}
T {IB_BT2} 75 55 0 1 0.15 0.15 {}
T {IB_FAST} 75 75 0 1 0.15 0.15 {}
T {VDD} 5 -135 0 0 0.15 0.15 {}
T {VSS} 5 120 0 0 0.15 0.15 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 85 -160 0 0 0.2 0.2 {}
