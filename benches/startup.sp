* PUDEX start-up from a 10 us supply ramp

.include spice/slow_shaper.spice
.include spice/fast_shaper.spice

* supply ramp, 10 us unless a run sets it
.param ramp=10u
.csparam tstop={ramp+1.19m}
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.5

* channel as in pudex, with the bias lines through ammeters
xbias vdd 0 por vin_ref vpark vfb vwell ib_csa_b ib_diff_b ib_bt1_b ib_bt2_b ib_fast_b bias
vib_csa ib_csa ib_csa_b 0
vib_diff ib_diff ib_diff_b 0
vib_bt1 ib_bt1 ib_bt1_b 0
vib_bt2 ib_bt2 ib_bt2_b 0
vib_fast ib_fast ib_fast_b 0
xcsa vdd 0 in in csa_out por vfb vwell boost_n boost_n boost_p boost_p ib_csa vbpf vbp4 vbp4f csa
xcsa_filter vdd 0 ib_csa vbpf vbp4 vbp4f csa_filter
xpzc csa_out pz vfb vwell 0 pzc
xslow vdd 0 pz vin_ref por ib_diff ib_bt1 ib_bt2 slow_out slow_shaper
xfast vdd 0 csa_out vin_ref ib_fast fast_out fast_shaper
xinject vdd 0 in vpark vinjh vinjl por park inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 inject

* detector, loads and idle test-mode pins
cdetector in 0 2p
cslow slow_out 0 1p
cfast fast_out 0 0.2p
vinjh vinjh 0 0.7
vinjl vinjl 0 0.3
rpark park vdd 200
rinj0 inj0 0 200
rinj1 inj1 0 200
rinj2 inj2 0 200
rinj3 inj3 0 200
rinj4 inj4 0 200
rinj5 inj5 0 200
rinj6 inj6 0 200
rinj7 inj7 0 200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vib_csa#branch vib_diff#branch vib_bt1#branch vib_bt2#branch vib_fast#branch
+ xcsa.d1 xcsa.s3 xcsa.g5 xcsa.g6 csa_out boost_n boost_p
+ por vpark xinject.xunit0.top xinject.xunit1.top xinject.xunit2.top xinject.xunit3.top
+ xinject.xunit4.top xinject.xunit5.top xinject.xunit6.top xinject.xunit7.top
* Steps of 0.2 us, and of 0.1 us on the merged CSA netlist, stop with "timestep too small" on
* VDD where POR releases at the slow corner. The run ends 1.19 ms after the ramp: from 1.2 ms to
* 2 ms after a 10 us ramp the CSA nodes moved by 1.4 mV at most and no settling time by more than
* 0.4 us (CI run of 385b973).
tran 20n $&tstop 0 0.05u uic
let ib_csa = i(vib_csa)
let ib_diff = i(vib_diff)
let ib_bt1 = i(vib_bt1)
let ib_bt2 = i(vib_bt2)
let ib_fast = i(vib_fast)
let drain_m1 = v(xcsa.d1)
let source_m3 = v(xcsa.s3)
let gate_booster_n = v(xcsa.g5)
let gate_booster_p = v(xcsa.g6)
let csa_out = v(csa_out)
let cascode_n = v(boost_n)
let cascode_p = v(boost_p)
let por = v(por)
let vpark = v(vpark)
let top0 = v(xinject.xunit0.top)
let top1 = v(xinject.xunit1.top)
let top2 = v(xinject.xunit2.top)
let top3 = v(xinject.xunit3.top)
let top4 = v(xinject.xunit4.top)
let top5 = v(xinject.xunit5.top)
let top6 = v(xinject.xunit6.top)
let top7 = v(xinject.xunit7.top)
wrdata startup.txt ib_csa ib_diff ib_bt1 ib_bt2 ib_fast drain_m1 source_m3 gate_booster_n gate_booster_p csa_out cascode_n cascode_p por vpark top0 top1 top2 top3 top4 top5 top6 top7
.endc

.end
