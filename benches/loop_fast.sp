* Fast shaper loop gain, broken at the virtual ground
vdd VDD 0 {vdd}
vss VSS 0 0

* bias, charge amplifier and detector
xbias VDD VSS POR VIN_REF VPARK VFB VWELL IB_CSA IB_DIFF IB_BT1 IB_BT2 IB_FAST bias
xcsa VDD VSS IN IN CSA_OUT POR VFB VWELL BN BN BP BP IB_CSA VBPF VBP4 VBP4F csa
xcsa_filter VDD VSS IB_CSA VBPF VBP4 VBP4F csa_filter
cdet IN VSS 2p

* slow path as the other load on CSA_OUT
xpzc CSA_OUT PZ VFB VWELL VSS pzc
xslow VDD VSS PZ VIN_REF POR IB_DIFF IB_BT1 IB_BT2 SLOW_OUT slow_shaper
cslow SLOW_OUT VSS 1p

* fast shaper, amplifier and network placed apart
xfamp VDD VSS VIN_REF VF FAST_OUT IB_FAST fast_amp
xfnet CSA_OUT VR FAST_OUT VSS fast_network
cfast FAST_OUT VSS 0.2p

* Tian probe between the network and the inverting input
vprobe VF VR dc 0 ac 1
iprobe VSS VR dc 0 ac 0

.include spice/slow_shaper.spice
.include spice/fast_shaper.spice

* starting guesses for Newton at each corner's operating point
.include benches/nodesets/loop_fast.spice

.control
* Newton starts from the corner's operating point (the nodesets above, make nodesets); where it
* fails, source stepping, and then a 300 us power-up transient
optran 1 0 1 50n 300u 20u
set num_threads=1
set wr_singlescale
set wr_vecnames
save vf vr vprobe#branch

* voltage injection
ac dec 20 1 10G
let tv = -v(vr)/v(vf)
set voltplot = $curplot

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 10G
let ti = -(1 + i(vprobe))/i(vprobe)

let loop_gain = ({$voltplot}.tv*ti - 1)/({$voltplot}.tv + ti + 2)
wrdata loop.txt loop_gain
.endc
.end
