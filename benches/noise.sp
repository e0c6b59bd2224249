* PUDEX slow-path noise, 2 pF detector, with a 40 fC calibration pulse

.include benches/testbed.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xdetector in detector charge=40f start=2u
xidle vdd vinjh vinjl park inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 testmode_idle
xtb vdd in slow_out fast_out vinjh vinjl park inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 testbed

* noise input reference only, open at DC
itest 0 in dc 0 ac 1

.control
* Newton starts from the corner's operating point (benches/nodesets/channel.spice, through the testbed);
* where it fails, source stepping, and where that fails too, a 300 us power-up transient. POR
* releases within 110 us at every corner, and the post checks that it has.
optran 1 0 1 50n 300u 20u
set wr_singlescale
set wr_vecnames
noise v(slow_out) itest dec 20 1 100meg
setplot noise1
wrdata noise.txt onoise_spectrum

save slow_out v.xdetector.vcurrent#branch xtb.xdut.por
tran 0.5n 4u 0 5n
let slow = v(slow_out)
let idet = i(v.xdetector.vcurrent)
let por = v(xtb.xdut.por)
wrdata pulse.txt slow idet por
.endc

.end
