v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
L 4 -20 40 -20 60 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INP dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -22.5 57.5 -17.5 62.5 {name=IB dir=in}
T {+} -55 -40 0 0 0.2 0.2 {}
T {-} -55 20 0 0 0.2 0.2 {}
T {@symname} -40 -8 0 0 0.2 0.2 {}
T {@name} 20 -50 0 0 0.2 0.2 {}
T {VDD} 4 -50 0 0 0.15 0.15 {}
T {VSS} 4 38 0 0 0.15 0.15 {}
T {IB} -16 56 0 0 0.15 0.15 {}
