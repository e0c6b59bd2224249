* PUDEX test mode, pattern 1100 at 40 fC fired twice with the cool-down between, 10 MHz

.include benches/testbed.spice

* each firing: park falls, pattern 32 cycles later, park rises 50 cycles after the pattern and inj
* falls a cycle after that; the next firing starts 1024 cycles later
.param cycle=100n edge=0.5n step=0.4
.param tlead1=1u tfire1={tlead1+32*cycle} tend1={tfire1+58*cycle}
.param tlead2={tend1+cycle+1024*cycle} tfire2={tlead2+32*cycle} tend2={tfire2+58*cycle}

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xdetector in detector charge=0 start={tfire1}
xtb vdd in slow_out fast_out vinjh vinjl park inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 testbed

vinjl vinjl 0 0.3
vinjh vinjh 0 {0.3+step}

vpark park 0 pwl(0 {vdd} {tlead1} {vdd} {tlead1+edge} 0 {tend1} 0 {tend1+edge} {vdd}
+ {tlead2} {vdd} {tlead2+edge} 0 {tend2} 0 {tend2+edge} {vdd})
vinj0 inj0 0 pwl(0 0 {tfire1} 0 {tfire1+edge} {vdd} {tend1+cycle} {vdd} {tend1+cycle+edge} 0
+ {tfire2} 0 {tfire2+edge} {vdd} {tend2+cycle} {vdd} {tend2+cycle+edge} 0)
vinj1 inj1 0 pwl(0 0 {tfire1+cycle} 0 {tfire1+cycle+edge} {vdd} {tend1+cycle} {vdd} {tend1+cycle+edge} 0
+ {tfire2+cycle} 0 {tfire2+cycle+edge} {vdd} {tend2+cycle} {vdd} {tend2+cycle+edge} 0)
vinj2 inj2 0 0
vinj3 inj3 0 0
vinj4 inj4 0 0
vinj5 inj5 0 0
vinj6 inj6 0 0
vinj7 inj7 0 0

.control
set num_threads=1

* Newton starts from the corner's operating point (benches/nodesets/channel.spice, through the testbed);
* where it fails, source stepping, and where that fails too, a 300 us power-up transient. POR
* releases within 110 us at every corner, and the post checks that it has.
optran 1 0 1 50n 300u 20u

save slow_out xtb.xdut.csa_out xtb.xdut.por
tran 0.5n 123u 0 5n
meas tran por_max max v(xtb.xdut.por)

* CSA_OUT before each firing's lead-in, and its lowest point in each firing
meas tran csa_rest1 avg v(xtb.xdut.csa_out) from=0.5u to=0.95u
meas tran csa_rest2 avg v(xtb.xdut.csa_out) from=112u to=112.45u
meas tran csa_low1 min v(xtb.xdut.csa_out) from=4.2u to=10u
meas tran csa_low2 min v(xtb.xdut.csa_out) from=115.7u to=121.5u
let residual_mv = (csa_rest1 - csa_rest2) * 1e3
let swing1_mv = (csa_rest1 - csa_low1) * 1e3
let swing2_mv = (csa_rest2 - csa_low2) * 1e3
print residual_mv swing1_mv swing2_mv

* pattern peak of each firing on the slow path
meas tran base1 avg v(slow_out) from=3.7u to=4.15u
meas tran top1 max v(slow_out) from=4.2u to=5.7u
meas tran base2 avg v(slow_out) from=115.2u to=115.65u
meas tran top2 max v(slow_out) from=115.7u to=117.2u
let pattern1_mv = (top1 - base1) * 1e3
let pattern2_mv = (top2 - base2) * 1e3
let refire_error_pct = (pattern2_mv / pattern1_mv - 1) * 100
print pattern1_mv pattern2_mv refire_error_pct
.endc

.end
