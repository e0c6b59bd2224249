* four fingers of one nMOS drawn with alternating source and drain, a pMOS of another gate,
* two wiring capacitors and a MIM capacitor: a small stand-in for Magic's flat extraction
.subckt cell VDD VSS A Y
X0 Y A VSS VSS sg13_lv_nmos ad=10f pd=1u as=40f ps=4u w=1u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=20f pd=2u as=30f ps=3u w=1u l=0.13u pre_layout=0
X2 Y A VSS VSS sg13_lv_nmos ad=10f pd=1u as=40f ps=4u w=1u l=0.13u
+ pre_layout=0
X3 VSS A Y VSS sg13_lv_nmos ad=20f pd=2u as=30f ps=3u w=1u l=0.13u pre_layout=0
X4 Y VSS VDD VDD sg13_lv_pmos ad=1p pd=5u as=2p ps=6u w=2u l=0.13u pre_layout=0
X5 A Y cap_cmim l=5u w=5u
Cw0 A VSS 1.5f
Cw1 Y VSS 2e-15
.ends cell
