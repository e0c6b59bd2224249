* PUDEX supply rejection, 10 mV supply sine from 100 kHz to 5 MHz

.include benches/testbed.spice

vsupply supply 0 dc {vdd} ac 0.01
rsupply supply vdd 0.5
xdetector in detector charge=40f start=2u
xidle vdd vinjh vinjl park inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 testmode_idle
xtb vdd in slow_out fast_out vinjh vinjl park inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 testbed

.control
* Newton starts from the corner's operating point (benches/nodesets/channel.spice, through the testbed);
* where it fails, source stepping, and where that fails too, a 300 us power-up transient. POR
* releases within 110 us at every corner, and the post checks that it has.
optran 1 0 1 50n 300u 20u
set wr_singlescale
set wr_vecnames
save slow_out vdd v.xdetector.vcurrent#branch xtb.xdut.por

* the sweep holds 0.1, 0.3, 0.58, 0.7, 0.85, 1.5 and 5 MHz within 0.6%
ac dec 200 100k 5meg
let slow = v(slow_out)
let vdd = v(vdd)
wrdata supply.txt slow vdd

tran 0.5n 4u 0 5n
let slow = v(slow_out)
let idet = i(v.xdetector.vcurrent)
let por = v(xtb.xdut.por)
wrdata pulse.txt slow idet por
.endc

.end
