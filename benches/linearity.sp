* PUDEX slow-path linearity, 10 to 70 fC

.include benches/testbed.spice
.param qdet=10f

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xdetector in detector charge={qdet} start=2u
xidle vdd vinjh vinjl park inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 testmode_idle
xtb vdd in slow_out fast_out vinjh vinjl park inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 testbed

.control
* Newton starts from the corner's operating point (benches/nodesets/channel.spice, through the testbed);
* where it fails, source stepping, and where that fails too, a 300 us power-up transient. POR
* releases within 110 us at every corner, and the post checks that it has.
optran 1 0 1 50n 300u 20u
set wr_singlescale
set wr_vecnames
save slow_out fast_out v.xdetector.vcurrent#branch xtb.xdut.por
foreach charge 10f 20f 30f 40f 50f 60f 70f
  alterparam qdet = $charge
  reset
  tran 0.5n 4u 0 5n
  let slow = v(slow_out)
  let fast = v(fast_out)
  let idet = i(v.xdetector.vcurrent)
  let por = v(xtb.xdut.por)
  wrdata linearity_{$charge}.txt slow fast idet por
end
.endc

.end
