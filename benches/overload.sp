* PUDEX overload recovery, 700 fC then 40 fC at 100 us and 1 ms

.include benches/testbed.spice
.param qbig=700f tbig=2u

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xoverload in detector charge={qbig} start={tbig}
xsoon in detector charge=40f start={tbig+100u}
xlate in detector charge=40f start={tbig+1m}
xidle vdd vinjh vinjl park inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 testmode_idle
xtb vdd in slow_out fast_out vinjh vinjl park inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 testbed

.control
* Newton starts from the corner's operating point (benches/nodesets/channel.spice, through the testbed);
* where it fails, source stepping, and where that fails too, a 300 us power-up transient. POR
* releases within 110 us at every corner, and the post checks that it has.
optran 1 0 1 50n 300u 20u
set num_threads=1
set wr_singlescale
set wr_vecnames
save slow_out fast_out xtb.xdut.csa_out xtb.xdut.xslow.diff xtb.xdut.xslow.bt1 xtb.xdut.por
+ v.xoverload.vcurrent#branch v.xsoon.vcurrent#branch v.xlate.vcurrent#branch

* overload run
tran 1n 1.01m 0 50n
let slow = v(slow_out)
let fast = v(fast_out)
let csa = v(xtb.xdut.csa_out)
let diff = v(xtb.xdut.xslow.diff)
let bt1 = v(xtb.xdut.xslow.bt1)
let idet = i(v.xoverload.vcurrent) + i(v.xsoon.vcurrent) + i(v.xlate.vcurrent)
let por = v(xtb.xdut.por)
wrdata overload.txt slow fast csa diff bt1 idet por

* clean 40 fC pulse for reference
alterparam qbig = 40f
reset
tran 0.5n 4u 0 5n
let slow = v(slow_out)
let fast = v(fast_out)
let idet = i(v.xoverload.vcurrent)
let por = v(xtb.xdut.por)
wrdata clean.txt slow fast idet por
.endc

.end
