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
B 5 -102.5 -22.5 -97.5 -17.5 {name=IB_CSA dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=VBPF dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VBP4 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=VBP4F dir=inout}
T {IB_CSA} -75 -25 0 0 0.15 0.15 {}
T {VBP4} -75 15 0 0 0.15 0.15 {}
T {VBPF} 75 -25 0 1 0.15 0.15 {}
T {VBP4F} 75 15 0 1 0.15 0.15 {}
T {VDD} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 40 0 0 0.15 0.15 {}
T {@symname} -35 -5 0 0 0.2 0.2 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
