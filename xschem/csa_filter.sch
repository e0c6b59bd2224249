v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -80 0 -30 {lab=IB_CSA}
N 0 30 0 80 {lab=VBPF}
N 0 80 120 80 {lab=VBPF}
N 120 140 120 180 {lab=VDD}
N 400 -80 400 -30 {lab=VBP4}
N 400 30 400 80 {lab=VBP4F}
N 400 80 520 80 {lab=VBP4F}
N 520 140 520 180 {lab=VDD}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=IB_CSA}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VBPF}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VBP4}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VBP4F}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RF1 w=0.5e-6 l=1000e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {517 kOhm, 5 us with CF1} 20 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 110 0 0 {name=CF1 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
T {10 pF to the source rail} 140 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -80 0 0 {name=l1 lab=IB_CSA}
C {lab_pin.sym} 0 80 0 0 {name=l2 lab=VBPF}
C {lab_pin.sym} 120 180 0 0 {name=l3 lab=VDD}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RF2 w=0.5e-6 l=1000e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {M4 gate line, 5 us} 420 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 110 0 0 {name=CF2 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
T {10 pF to the source rail} 540 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -80 0 0 {name=l4 lab=VBP4}
C {lab_pin.sym} 400 80 0 0 {name=l5 lab=VBP4F}
C {lab_pin.sym} 520 180 0 0 {name=l6 lab=VDD}
