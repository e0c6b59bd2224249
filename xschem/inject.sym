v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=IN dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VPARK dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VINJH dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VINJL dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=INJ dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=PARK dir=in}
T {VINJH} -75 -45 0 0 0.15 0.15 {}
T {VINJL} -75 -25 0 0 0.15 0.15 {}
T {VPARK} -75 -5 0 0 0.15 0.15 {}
T {INJ} -75 15 0 0 0.15 0.15 {}
T {PARK} -75 35 0 0 0.15 0.15 {}
T {IN} 75 -5 0 1 0.15 0.15 {}
T {VDD} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 40 0 0 0.15 0.15 {}
T {@symname} -10 20 0 0 0.2 0.2 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
