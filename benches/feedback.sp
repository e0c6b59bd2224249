PUDEX feedback resistance of M_F at the operating point, channel loop closed
vdd VDD 0 {vdd}
vss VSS 0 0

* bias and amplifier
xbias VDD VSS POR VIN_REF VPARK VFB VWELL IB_CSA IB_DIFF IB_BT1 IB_BT2 IB_FAST bias
cdet IN VSS 2p
xcsa VDD VSS IN FB OUT POR VFB VWELL BOOSTN BOOSTN BOOSTP BOOSTP IB_CSA VBPF VBP4 VBP4F csa
xcsa_filter VDD VSS IB_CSA VBPF VBP4 VBP4F csa_filter

* ammeter into the feedback pair C_F and M_F
vsense IN FB 0

* channel loads
xpz OUT PZ VFB VWELL VSS pzc
xslow VDD VSS PZ VIN_REF POR IB_DIFF IB_BT1 IB_BT2 SLOW_OUT slow_shaper
xfast VDD VSS OUT VIN_REF IB_FAST FAST_OUT fast_shaper
cslow SLOW_OUT VSS 1p
cfast FAST_OUT VSS 0.2p
.include spice/slow_shaper.spice
.include spice/fast_shaper.spice

* test current into the input
itest VSS IN dc 0 ac 1

* starting guesses for Newton at each corner's operating point
.include benches/nodesets/feedback.spice

.control
* Newton starts from the corner's operating point (the nodesets above, make nodesets); where it
* fails, source stepping, and then a 300 us power-up transient
optran 1 0 1 50n 300u 20u
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(FB) v(OUT) i(vsense)
ac dec 10 1 1meg
let admittance = i(vsense)/(v(FB) - v(OUT))
wrdata feedback.txt admittance
.endc
.end
