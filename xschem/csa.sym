v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 -100 160 100 160 {}
L 4 -100 -160 -100 160 {}
L 4 100 -160 100 160 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 -120 120 -100 120 {}
L 4 100 -120 120 -120 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 40 120 40 {}
L 4 -40 -130 -40 -90 {}
L 4 -40 -130 0 -110 {}
L 4 -40 -90 0 -110 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
B 5 -122.5 -122.5 -117.5 -117.5 {name=IN dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=FB dir=inout}
B 5 117.5 -122.5 122.5 -117.5 {name=OUT dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=POR dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VFB dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VWELL dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=BOOSTN dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=CASN dir=in}
B 5 117.5 17.5 122.5 22.5 {name=BOOSTP dir=out}
B 5 117.5 37.5 122.5 42.5 {name=CASP dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=IB_CSA dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=VBPF dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=VBP4 dir=inout}
B 5 -122.5 117.5 -117.5 122.5 {name=VBP4F dir=inout}
T {IN} -95 -125 0 0 0.15 0.15 {}
T {FB} -95 -85 0 0 0.15 0.15 {}
T {VFB} -95 -45 0 0 0.15 0.15 {}
T {VWELL} -95 -25 0 0 0.15 0.15 {}
T {POR} -95 15 0 0 0.15 0.15 {}
T {IB_CSA} -95 55 0 0 0.15 0.15 {}
T {VBPF} -95 75 0 0 0.15 0.15 {}
T {VBP4} -95 95 0 0 0.15 0.15 {}
T {VBP4F} -95 115 0 0 0.15 0.15 {}
T {OUT} 95 -125 0 1 0.15 0.15 {}
T {BOOSTN} 95 -45 0 1 0.15 0.15 {}
T {CASN} 95 -25 0 1 0.15 0.15 {}
T {BOOSTP} 95 15 0 1 0.15 0.15 {}
T {CASP} 95 35 0 1 0.15 0.15 {}
T {VDD} 5 -155 0 0 0.15 0.15 {}
T {VSS} 5 140 0 0 0.15 0.15 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 105 -180 0 0 0.2 0.2 {}
