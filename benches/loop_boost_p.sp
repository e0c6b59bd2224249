PUDEX CSA loop gain, p-cascode booster broken between BOOSTP and CASP
vdd VDD 0 {vdd}
vss VSS 0 0

* bias and amplifier
xbias VDD VSS POR VIN_REF VPARK VFB VWELL IB_CSA IB_DIFF IB_BT1 IB_BT2 IB_FAST bias
cdet IN VSS 2p
xcsa VDD VSS IN FB OUT POR VFB VWELL BOOSTN CASN BOOSTP CASP IB_CSA VBPF VBP4 VBP4F csa
xcsa_filter VDD VSS IB_CSA VBPF VBP4 VBP4F csa_filter
vjoinf IN FB 0
vjoinn CASN BOOSTN 0

* channel loads
xpz OUT PZ VFB VWELL VSS pzc
xslow VDD VSS PZ VIN_REF POR IB_DIFF IB_BT1 IB_BT2 SLOW_OUT slow_shaper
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

* starting guesses for Newton at each corner's operating point
.include benches/nodesets/loop_boost_p.spice

.control
* Newton starts from the corner's operating point (the nodesets above, make nodesets); where it
* fails, source stepping, and then a 300 us power-up transient
optran 1 0 1 50n 300u 20u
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
