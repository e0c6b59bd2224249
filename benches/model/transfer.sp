* PUDEX model: CSA_OUT steps of 10 to 100 fC, each taken back by an equal negative charge

vsupply SUPPLY 0 {vdd}
rsupply SUPPLY VDD 0.5
vss VSS 0 0

* bias
xbias VDD VSS POR VIN_REF VREF2 VPARK VFB VWELL IB_CSA IB_DIFF IB_BT1 IB_BT2 IB_FAST bias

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

* its loads: pole-zero network into the differentiator, and the fast shaper
xpzc CSA_OUT PZ VFB VWELL VSS pzc
xref_filter VIN_REF REFS VSS reference_filter
xdiff_amp VDD VSS REFS PZ DIFF IB_DIFF shaper_amp
xdiff_net PZ DIFF VSS diff_network
xfast VDD VSS CSA_OUT VIN_REF IB_FAST FAST_OUT fast_shaper
cfast FAST_OUT VSS 0.2p

* a charge and its return 1 us later, every 2 us
xq10 IN charge amount=10f start=1u
xq40 IN charge amount=40f start=3u
xq70 IN charge amount=70f start=5u
xq100 IN charge amount=100f start=7u

.subckt charge IN amount=10f start=1u
ipulse 0 IN pwl(0 0 {start} 0 {start+0.2n} {amount/1.8n} {start+1.8n} {amount/1.8n} {start+2n} 0
+ {start+1u} 0 {start+1u+0.2n} {-amount/1.8n} {start+1u+1.8n} {-amount/1.8n} {start+1u+2n} 0)
.ends charge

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
save csa_out diff por
tran 0.5n 9u 0 5n
let csa = v(csa_out)
let diff = v(diff)
let por = v(por)
wrdata steps.txt csa diff por
.endc

.end
