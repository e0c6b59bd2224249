* PUDEX model: loop gains, feedback and network admittances, supply transfer and noise of the blocks

* Every loop carries a zero-volt break source and a zero-amp shunt source, so the channel is the
* same in every sweep. Names follow the loop benches, so that their nodesets apply. The model bench
* (pudex/model_bench.py) first solves the operating point once and hands it to every analysis here
* as nodesets.

vsupply SUPPLY 0 dc {vdd} ac 0
rsupply SUPPLY VDD 0.5
vss VSS 0 0

* bias
xbias VDD VSS POR VIN_REF VPARK VFB VWELL IB_CSA IB_DIFF IB_BT1 IB_BT2 IB_FAST bias

* detector, parked injection units
cdet IN VSS 2p
xinject VDD VSS IN VPARK VINJH VINJL POR PARK INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 inject
vinjh VINJH 0 0.7
vinjl VINJL 0 0.3
rpark PARK VDD 1
rinj0 INJ0 0 1
rinj1 INJ1 0 1
rinj2 INJ2 0 1
rinj3 INJ3 0 1
rinj4 INJ4 0 1
rinj5 INJ5 0 1
rinj6 INJ6 0 1
rinj7 INJ7 0 1

* charge amplifier, loop broken between FB and IN
xcsa VDD VSS IN FB CSA_OUT POR VFB VWELL BN BN BP BP IB_CSA VBPF VBP4 VBP4F csa
xcsa_filter VDD VSS IB_CSA VBPF VBP4 VBP4F csa_filter
vcsa_break IN FB dc 0 ac 0
icsa_break VSS IN dc 0 ac 0
itest VSS IN dc 0 ac 0

* pole-zero network, with an ammeter
vpz_sense CSA_OUT PZC_IN 0
xpzc PZC_IN PZ VFB VWELL VSS pzc

* fast shaper
xfamp VDD VSS VIN_REF VF FAST_OUT IB_FAST fast_amp
xfnet CSA_OUT VR FAST_OUT VSS fast_network
vfast_break VF VR dc 0 ac 0
ifast_break VSS VF dc 0 ac 0
cfast FAST_OUT VSS 0.2p

* differentiator
xref VDD VSS VIN_REF POR REFS REF2 slow_reference
xdiff_amp VDD VSS REFS PZ_AMP DIFF IB_DIFF shaper_amp
xdiff_net PZ DIFF VSS diff_network
vdiff_break PZ_AMP PZ dc 0 ac 0
idiff_break 0 PZ_AMP dc 0 ac 0
* current drawn from PZ
ipz_test PZ VSS dc 0 ac 0

* first bridged-T
xbt1_amp VDD VSS REFS VG1_AMP BT1 IB_BT1 shaper_amp
xbt1_net DIFF VG1 BT1 VSS bt1_network
vbt1_break VG1_AMP VG1 dc 0 ac 0
ibt1_break 0 VG1_AMP dc 0 ac 0

* second bridged-T and output filter
xbt2_amp VDD VSS REF2 VG2_AMP BT2 IB_BT2 shaper_amp
xbt2_net BT1 VG2 BT2 VSS bt2_network
vbt2_break VG2_AMP VG2 dc 0 ac 0
ibt2_break 0 VG2_AMP dc 0 ac 0
xfilter BT2 SLOW_OUT VSS output_filter
cslow SLOW_OUT VSS 1p

.include spice/slow_shaper.spice
.include spice/fast_shaper.spice

* starting guesses for Newton at each corner's operating point
.include benches/nodesets/loop_diff.spice

.control
* Newton starts from the corner's operating point (the nodesets above, make nodesets); where it
* fails, source stepping, and then a 300 us power-up transient
optran 1 0 1 50n 300u 20u
set num_threads=1
set wr_singlescale
set wr_vecnames

* noise at SLOW_OUT, each device's spectrum
noise v(slow_out) itest dec 5 100 100meg 1
setplot noise1
wrdata noise.txt all

* signal from IN: feedback and network admittances, node transfers
alter @itest[acmag]=1
ac dec 10 1 1g
let feedback = i(vcsa_break)/(v(fb) - v(csa_out))
let pzc = i(vpz_sense)/(v(csa_out) - v(pz))
let csa = v(csa_out)
let diff = v(diff)
let bt1 = v(bt1)
let bt2 = v(bt2)
let slow = v(slow_out)
let fast = v(fast_out)
wrdata signal.txt feedback pzc csa diff bt1 bt2 slow fast
alter @itest[acmag]=0

* current drawn from PZ, which DIFF, BT1, BT2 and SLOW_OUT follow with the gain of their networks
alter @ipz_test[acmag]=1
ac dec 10 100 100meg
let slow = v(slow_out)
wrdata current.txt slow
alter @ipz_test[acmag]=0

* supply
alter @vsupply[acmag]=1
ac dec 10 1k 100meg
let vdd = v(vdd)
let csa = v(csa_out)
let diff = v(diff)
let bt1 = v(bt1)
let bt2 = v(bt2)
let slow = v(slow_out)
wrdata supply.txt vdd csa diff bt1 bt2 slow
alter @vsupply[acmag]=0

* loop gains (Tian): series voltage, then shunt current at each break, each sweep to its own file

alter @vcsa_break[acmag]=1
ac dec 10 100 1g
let net = v(fb)
let amp = v(in)
let break = i(vcsa_break)
let slow = v(slow_out)
wrdata loop_csa_voltage.txt net amp break slow
alter @vcsa_break[acmag]=0
alter @icsa_break[acmag]=1
ac dec 10 100 1g
let break = i(vcsa_break)
wrdata loop_csa_current.txt break
alter @icsa_break[acmag]=0

alter @vdiff_break[acmag]=1
ac dec 10 100 1g
let net = v(pz)
let amp = v(pz_amp)
let break = i(vdiff_break)
let slow = v(slow_out)
wrdata loop_diff_voltage.txt net amp break slow
alter @vdiff_break[acmag]=0
alter @idiff_break[acmag]=1
ac dec 10 100 1g
let break = i(vdiff_break)
wrdata loop_diff_current.txt break
alter @idiff_break[acmag]=0

alter @vbt1_break[acmag]=1
ac dec 10 100 1g
let net = v(vg1)
let amp = v(vg1_amp)
let break = i(vbt1_break)
let slow = v(slow_out)
wrdata loop_bt1_voltage.txt net amp break slow
alter @vbt1_break[acmag]=0
alter @ibt1_break[acmag]=1
ac dec 10 100 1g
let break = i(vbt1_break)
wrdata loop_bt1_current.txt break
alter @ibt1_break[acmag]=0

alter @vbt2_break[acmag]=1
ac dec 10 100 1g
let net = v(vg2)
let amp = v(vg2_amp)
let break = i(vbt2_break)
let slow = v(slow_out)
wrdata loop_bt2_voltage.txt net amp break slow
alter @vbt2_break[acmag]=0
alter @ibt2_break[acmag]=1
ac dec 10 100 1g
let break = i(vbt2_break)
wrdata loop_bt2_current.txt break
alter @ibt2_break[acmag]=0

alter @vfast_break[acmag]=1
ac dec 10 100 1g
let net = v(vr)
let amp = v(vf)
let break = i(vfast_break)
let slow = v(slow_out)
wrdata loop_fast_voltage.txt net amp break slow
alter @vfast_break[acmag]=0
alter @ifast_break[acmag]=1
ac dec 10 100 1g
let break = i(vfast_break)
wrdata loop_fast_current.txt break
alter @ifast_break[acmag]=0
.endc
.end
