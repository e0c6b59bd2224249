* PUDEX model: the slow shaper driven by the CSA, one detector pulse each run

vsupply SUPPLY 0 dc {vdd}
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

* charge amplifier
xcsa VDD VSS IN IN CSA_OUT POR VFB VWELL BN BN BP BP IB_CSA VBPF VBP4 VBP4F csa
xcsa_filter VDD VSS IB_CSA VBPF VBP4 VBP4F csa_filter

* pole-zero network and differentiator, and the fast shaper on CSA_OUT
xpzc CSA_OUT PZ VFB VWELL VSS pzc
xref VDD VSS VIN_REF POR REFS REF2 slow_reference
xdiff_amp VDD VSS REFS PZ DIFF IB_DIFF shaper_amp
xdiff_net PZ DIFF VSS diff_network
xfast VDD VSS CSA_OUT VIN_REF IB_FAST FAST_OUT fast_shaper
cfast FAST_OUT VSS 0.2p

* bt1 and bt2, with the output filter and the next stage's 1 pF
xbt1_amp VDD VSS REFS VG1 BT1 IB_BT1 shaper_amp
xbt1_net DIFF VG1 BT1 VSS bt1_network
xbt2_amp VDD VSS REF2 VG2 BT2 IB_BT2 shaper_amp
xbt2_net BT1 VG2 BT2 VSS bt2_network
xfilter BT2 SLOW_OUT VSS output_filter
cslow SLOW_OUT VSS 1p

* the benches' detector pulse, 1.8 ns with 0.2 ns edges
.param qstep=10f
ipulse 0 IN pwl(0 0 200n 0 200.2n {qstep/1.8n} 201.8n {qstep/1.8n} 202n 0)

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
save csa_out diff bt1 bt2 por
* each charge from its own operating point, so that no tail of an earlier pulse reaches the next
foreach charge 10f 25f 40f 55f 70f 100f
  alterparam qstep = $charge
  reset
  tran 0.5n 1.22u 0 5n
  let csa = v(csa_out)
  let diff = v(diff)
  let bt1 = v(bt1)
  let bt2 = v(bt2)
  let por = v(por)
  wrdata transfer_{$charge}.txt csa diff bt1 bt2 por
end
.endc

.end
