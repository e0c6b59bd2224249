Second bridged-T section loop gain
.include spice/fast_shaper.spice
.include spice/slow_shaper.spice

vdd VDD 0 {vdd}
vss VSS 0 0

* bias, charge amplifier with detector, pole-zero network, fast shaper
xbias VDD VSS POR VIN_REF VPARK VFB VWELL IB_CSA IB_DIFF IB_BT1 IB_BT2 IB_FAST bias
xcsa VDD VSS IN IN CSA_OUT POR VFB VWELL BN BN BP BP IB_CSA VBPF VBP4 VBP4F csa
xcsa_filter VDD VSS IB_CSA VBPF VBP4 VBP4F csa_filter
cdet IN VSS 2p
xpzc CSA_OUT PZ VFB VWELL VSS pzc
xfast VDD VSS CSA_OUT VIN_REF IB_FAST FAST_OUT fast_shaper
cfast FAST_OUT VSS 0.2p

* differentiator and bt1
xdiff_amp VDD VSS REFS PZ DIFF IB_DIFF shaper_amp
xdiff_net PZ DIFF VSS diff_network
xbt1_amp VDD VSS REFS VG1 BT1 IB_BT1 shaper_amp
xbt1_net DIFF VG1 BT1 VSS bt1_network

* bt2, broken between its network and the amplifier input
xref VDD VSS VIN_REF POR REFS REF2 slow_reference
xbt2_amp VDD VSS REF2 VG2_AMP BT2 IB_BT2 shaper_amp
xbt2_net BT1 VG2 BT2 VSS bt2_network
vbreak VG2_AMP VG2 dc 0 ac 1
ibreak 0 VG2_AMP dc 0 ac 0

* output filter and load
xfilter BT2 SLOW_OUT VSS output_filter
cload SLOW_OUT VSS 1p

* starting guesses for Newton at each corner's operating point
.include benches/nodesets/loop_shaper2.spice

.control
* Newton starts from the corner's operating point (the nodesets above, make nodesets); where it
* fails, source stepping, and then a 300 us power-up transient
optran 1 0 1 50n 300u 20u
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage and current injection at the break (Middlebrook)
ac dec 20 1 10g
alter @vbreak[acmag]=0
alter @ibreak[acmag]=1
ac dec 20 1 10g

let tv = -ac1.v(vg2)/ac1.v(vg2_amp)
let ti = ac2.i(vbreak)/(1-ac2.i(vbreak))
let loop_gain = (tv*ti-1)/(tv+ti+2)
wrdata loop.txt loop_gain
.endc
.end
