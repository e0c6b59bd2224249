PUDEX CSA loop gain, p-cascode booster broken between BOOSTP and CASP
vdd VDD 0 {vdd}
vss VSS 0 0

* bias and amplifier
xbias VDD VSS POR VIN_REF VREF2 VPARK VFB VWELL IB_CSA IB_DIFF IB_BT1 IB_BT2 IB_FAST bias
cdet IN VSS 2p
xcsa VDD VSS IN FB OUT POR VFB VWELL BOOSTN CASN BOOSTP CASP IB_CSA VBPF VBP4 VBP4F csa
xcsa_filter VDD VSS IB_CSA VBPF VBP4 VBP4F csa_filter
vjoinf IN FB 0
vjoinn CASN BOOSTN 0

* channel loads
xpz OUT PZ VFB VWELL VSS pzc
xslow VDD VSS PZ VIN_REF VREF2 IB_DIFF IB_BT1 IB_BT2 SLOW_OUT slow_shaper
xfast VDD VSS OUT VIN_REF IB_FAST FAST_OUT fast_shaper
cslow SLOW_OUT VSS 1p
cfast FAST_OUT VSS 0.2p
.include spice/slow_shaper.spice
.include spice/fast_shaper.spice

* Tian's two injections: series voltage, then shunt current
vinj CASP BOOSTP dc 0 ac 1
iinj VSS CASP dc 0 ac 0

* Do not add rshunt: 1 pS already upsets the quasi-floating gates.
.option itl1=500

* Starting guesses only. The quasi-floating gates and the 24 MOhm feedback leave Newton
* without a gradient from a cold start, so the operating point is seeded near its solution.
.nodeset v(xbias.NA)=0.57 v(xbias.NB)=0.35 v(IB_CSA)=0.5 v(xbias.IBR)=0.5 v(VBPF)=0.5 v(VBP4)=0.6 v(VBP4F)=0.6
.nodeset v(VIN_REF)=0.57 v(VPARK)=0.57 v(VWELL)=0.57 v(VFB)=0.24 v(POR)=0 v(xbias.PC)=1.0
.nodeset v(IN)=0.57 v(FB)=0.57 v(OUT)=0.57 v(BOOSTN)=0.65 v(CASN)=0.65 v(BOOSTP)=0.45 v(CASP)=0.45
.nodeset v(xcsa.G5)=0.65 v(xcsa.G6)=0.45 v(xcsa.SP)=0.45 v(xcsa.D1)=0.16 v(xcsa.S3)=0.93 v(xcsa.SPL)=0.77

* starting guesses for Newton at each corner's operating point
.include benches/nodesets/loop_boost_p.spice

.control
* Newton finds no operating point at some corners, and at the slow one it can land on a state
* with POR asserted, so a 300 us power-up transient stands in for it. POR releases within
* 110 us at every corner.
* Newton starts from the corner's operating point (the nodesets above, make nodesets); where it
* fails, a 300 us power-up transient stands in, with no gmin or source stepping
optran 1 0 0 50n 300u 20u
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(CASP) v(BOOSTP) i(vinj)
ac dec 20 1 10G
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1 10G
let tv = -ac1.v(BOOSTP)/ac1.v(CASP)
let ti = ac2.i(vinj)/(1 - ac2.i(vinj))
let loop_gain = (tv*ti - 1)/(2 + tv + ti)
wrdata loop.txt loop_gain
.endc
.end
