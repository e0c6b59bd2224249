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
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VIN_REF dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=POR dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=REFS dir=out}
B 5 97.5 17.5 102.5 22.5 {name=REF2 dir=out}
T {VIN_REF} -75 -25 0 0 0.15 0.15 {}
T {POR} -75 15 0 0 0.15 0.15 {}
T {REFS} 75 -25 0 1 0.15 0.15 {}
T {REF2} 75 15 0 1 0.15 0.15 {}
T {VDD} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 40 0 0 0.15 0.15 {}
T {@symname} -45 -5 0 0 0.2 0.2 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
