* PUDEX test-mode charge against detector pulses, 10 and 40 fC, single and 1100 at 10 MHz

.include benches/testbed.spice

* lead-in of 16 cycles from tlead, first injection at tfire, 100 ns cycles
.param tlead=1u tfire={tlead+1.6u} cycle=100n edge=0.5n
.param qdet=0 first=0 second=0 step=0.4

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xdetector in detector charge={qdet} start={tfire}
xtb vdd in slow_out fast_out vinjh vinjl inj park testbed

* pin levels, step = VINJH - VINJL
vinjl vinjl 0 0.3
vinjh vinjh 0 {0.3+step}

* sequencer outputs: park drops for the lead-in, each set bit injects in its first half
vinj inj 0 pwl(0 0 {tfire} 0 {tfire+edge} {first*vdd} {tfire+cycle/2} {first*vdd} {tfire+cycle/2+edge} 0
+ {tfire+cycle} 0 {tfire+cycle+edge} {second*vdd} {tfire+1.5*cycle} {second*vdd} {tfire+1.5*cycle+edge} 0)
vpark park 0 pwl(0 {vdd} {tlead} {vdd} {tlead+edge} {(1-first)*vdd} {tfire+cycle/2} {(1-first)*vdd}
+ {tfire+cycle/2+edge} {vdd} {tfire+cycle} {vdd} {tfire+cycle+edge} {(1-second)*vdd}
+ {tfire+1.5*cycle} {(1-second)*vdd} {tfire+1.5*cycle+edge} {vdd})

* copy of C_INJ for the corner's capacitance, ramped by 50 mV so that its voltage coefficient
* stays out and its current is steady enough to integrate
xcinj cplus 0 cap_cmim w=8.11e-6 l=8.11e-6
vcinj cplus 0 pwl(0 0 0.5u 0 0.6u 0.05)

.control
* Newton finds no operating point at some corners, and at the slow one it can land on a state
* with POR asserted, so a 300 us power-up transient stands in for it. POR releases within
* 110 us at every corner.
optran 0 0 0 50n 300u 20u
set wr_singlescale
set wr_vecnames

save slow_out inj vdd v.xdetector.vcurrent#branch xtb.xdut.por vcinj#branch
foreach charge 10 40
  let step = $charge / 100
  alterparam step = $&step
  alterparam qdet = 0
  alterparam first = 1
  alterparam second = 0
  reset
  tran 0.5n 5u 0 5n
  let slow = v(slow_out)
  let inj = v(inj)
  let vdd = v(vdd)
  wrdata single_{$charge}fc.txt slow inj vdd

  * the detector carries C_INJ of this corner times the step
  meas tran qcap integ i(vcinj) from=0.4u to=1u
  let qcorner = abs(qcap) / 0.05 * $charge / 100
  print qcorner
  alterparam qdet = $&qcorner
  alterparam first = 0
  reset
  tran 0.5n 5u 0 5n
  let slow = v(slow_out)
  let idet = i(v.xdetector.vcurrent)
  let por = v(xtb.xdut.por)
  wrdata det_{$charge}fc.txt slow idet por

  alterparam qdet = 0
  alterparam first = 1
  alterparam second = 1
  reset
  tran 0.5n 5u 0 5n
  let slow = v(slow_out)
  let inj = v(inj)
  let vdd = v(vdd)
  wrdata double_{$charge}fc.txt slow inj vdd
end
.endc

.end
