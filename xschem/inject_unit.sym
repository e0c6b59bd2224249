v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 60 -80 80 -80 {}
L 4 60 80 80 80 {}
B 5 82.5 -82.5 77.5 -77.5 {name=VDD dir=inout}
B 5 82.5 77.5 77.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=IN dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VPARK dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VINJH dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VINJL dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=INJ dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=PARK dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=POR dir=in}
T {IN} -55 -87 0 0 0.2 0.2 {}
T {VPARK} -55 -67 0 0 0.2 0.2 {}
T {VINJH} -55 -47 0 0 0.2 0.2 {}
T {VINJL} -55 -27 0 0 0.2 0.2 {}
T {INJ} -55 13 0 0 0.2 0.2 {}
T {PARK} -55 33 0 0 0.2 0.2 {}
T {POR} -55 53 0 0 0.2 0.2 {}
T {VDD} 25 -87 0 0 0.2 0.2 {}
T {VSS} 25 73 0 0 0.2 0.2 {}
T {@symname} -30 -120 0 0 0.25 0.25 {}
T {@name} -30 105 0 0 0.25 0.25 {}
