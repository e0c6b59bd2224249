v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 -80 200 80 200 {}
L 4 -80 -200 -80 200 {}
L 4 80 -200 80 200 {}
L 4 0 -220 0 -200 {}
L 4 0 200 0 220 {}
L 4 80 0 100 0 {}
L 4 -100 -180 -80 -180 {}
L 4 -100 -160 -80 -160 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=VDD dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=IN dir=inout}
B 5 -102.5 -182.5 -97.5 -177.5 {name=VPARK dir=inout}
B 5 -102.5 -162.5 -97.5 -157.5 {name=VINJH dir=inout}
B 5 -102.5 -142.5 -97.5 -137.5 {name=VINJL dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=POR dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=PARK dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INJ0 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INJ1 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=INJ2 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=INJ3 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=INJ4 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=INJ5 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=INJ6 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=INJ7 dir=in}
T {VPARK} -75 -185 0 0 0.15 0.15 {}
T {VINJH} -75 -165 0 0 0.15 0.15 {}
T {VINJL} -75 -145 0 0 0.15 0.15 {}
T {POR} -75 -105 0 0 0.15 0.15 {}
T {PARK} -75 -85 0 0 0.15 0.15 {}
T {INJ0} -75 -45 0 0 0.15 0.15 {}
T {INJ1} -75 -25 0 0 0.15 0.15 {}
T {INJ2} -75 -5 0 0 0.15 0.15 {}
T {INJ3} -75 15 0 0 0.15 0.15 {}
T {INJ4} -75 35 0 0 0.15 0.15 {}
T {INJ5} -75 55 0 0 0.15 0.15 {}
T {INJ6} -75 75 0 0 0.15 0.15 {}
T {INJ7} -75 95 0 0 0.15 0.15 {}
T {IN} 60 -5 0 0 0.15 0.15 {}
T {VDD} 5 -195 0 0 0.15 0.15 {}
T {VSS} 5 180 0 0 0.15 0.15 {}
T {@symname} -30 130 0 0 0.25 0.25 {}
T {@name} 85 -220 0 0 0.2 0.2 {}
