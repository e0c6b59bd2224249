* PUDEX test mode, pattern 11111111 at 10 fC against a single injection, 10 MHz

.include benches/testbed.spice

.param cycle=100n edge=0.5n tlead=1u tfire={tlead+32*cycle} tend={tfire+58*cycle}
.param step=0.1 every=1

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xdetector in detector charge=0 start={tfire}
xtb vdd in slow_out fast_out vinjh vinjl park inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 testbed

vinjl vinjl 0 0.3
vinjh vinjh 0 {0.3+step}

* unit 0 always injects, the others only with every=1
vpark park 0 pwl(0 {vdd} {tlead} {vdd} {tlead+edge} 0 {tend} 0 {tend+edge} {vdd})
vinj0 inj0 0 pwl(0 0 {tfire} 0 {tfire+edge} {vdd} {tend+cycle} {vdd} {tend+cycle+edge} 0)
vinj1 inj1 0 pwl(0 0 {tfire+cycle} 0 {tfire+cycle+edge} {every*vdd} {tend+cycle} {every*vdd} {tend+cycle+edge} 0)
vinj2 inj2 0 pwl(0 0 {tfire+2*cycle} 0 {tfire+2*cycle+edge} {every*vdd} {tend+cycle} {every*vdd} {tend+cycle+edge} 0)
vinj3 inj3 0 pwl(0 0 {tfire+3*cycle} 0 {tfire+3*cycle+edge} {every*vdd} {tend+cycle} {every*vdd} {tend+cycle+edge} 0)
vinj4 inj4 0 pwl(0 0 {tfire+4*cycle} 0 {tfire+4*cycle+edge} {every*vdd} {tend+cycle} {every*vdd} {tend+cycle+edge} 0)
vinj5 inj5 0 pwl(0 0 {tfire+5*cycle} 0 {tfire+5*cycle+edge} {every*vdd} {tend+cycle} {every*vdd} {tend+cycle+edge} 0)
vinj6 inj6 0 pwl(0 0 {tfire+6*cycle} 0 {tfire+6*cycle+edge} {every*vdd} {tend+cycle} {every*vdd} {tend+cycle+edge} 0)
vinj7 inj7 0 pwl(0 0 {tfire+7*cycle} 0 {tfire+7*cycle+edge} {every*vdd} {tend+cycle} {every*vdd} {tend+cycle+edge} 0)

.control
set num_threads=1

* Newton starts from the corner's operating point (benches/nodesets/channel.spice, through the testbed);
* where it fails, source stepping, and where that fails too, a 300 us power-up transient. POR
* releases within 110 us at every corner, and the post checks that it has.
optran 1 0 1 50n 300u 20u

save slow_out xtb.xdut.csa_out xtb.xdut.por
tran 0.5n 11u 0 5n
meas tran por_max max v(xtb.xdut.por)
meas tran csa_rest avg v(xtb.xdut.csa_out) from=3.9u to=4.15u
meas tran csa_low min v(xtb.xdut.csa_out) from=4.2u to=6u
meas tran slow_base avg v(slow_out) from=3.9u to=4.15u
meas tran slow_top max v(slow_out) from=4.2u to=6u
let csa_swing_mv = (csa_rest - csa_low) * 1e3
let train_peak_mv = (slow_top - slow_base) * 1e3
print csa_swing_mv train_peak_mv
set train_peak = $&train_peak_mv

* CSA_OUT step of each unit, 20 ns after its edge against 1 ns before it
let k = 0
while k < 8
  let before = 4.2u + k * 100n - 1n
  let after = 4.2u + k * 100n + 20n
  meas tran v_before find v(xtb.xdut.csa_out) at=$&before
  meas tran v_after find v(xtb.xdut.csa_out) at=$&after
  let step_mv = (v_before - v_after) * 1e3
  echo "csa_step_mv_$&k = $&step_mv"
  let k = k + 1
end

alterparam every = 0
reset
tran 0.5n 11u 0 5n
meas tran slow_base avg v(slow_out) from=3.9u to=4.15u
meas tran slow_top max v(slow_out) from=4.2u to=6u
meas tran v_before find v(xtb.xdut.csa_out) at=4.199u
meas tran v_after find v(xtb.xdut.csa_out) at=4.22u
let single_peak_mv = (slow_top - slow_base) * 1e3
let single_step_mv = (v_before - v_after) * 1e3
let train_over_single = $train_peak / single_peak_mv
print single_peak_mv single_step_mv train_over_single
.endc

.end
