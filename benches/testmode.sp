* PUDEX test-mode charge against detector pulses, 10 and 40 fC, patterns 1000, 1100 and 1010 at 10 MHz

.include benches/testbed.spice

* 10 MHz bench clock: park falls at tlead, the pattern starts 32 cycles later, and park rises
* 50 cycles after the pattern's last cycle
.param cycle=100n edge=0.5n tlead=1u tfire={tlead+32*cycle} tend={tfire+58*cycle}
.param qdet=0 step=0.1 parked=0 bit0=0 bit1=0 bit2=0

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xdetector in detector charge={qdet} start={tfire}
xtb vdd in slow_out fast_out vinjh vinjl park inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 testbed

* Pin levels, step = VINJH - VINJL. VINJH powers up at its idle 0.7 V and takes its level at 0.3 us,
* because the power-up transient failed at the slow corner with VINJH at 0.4 V from the start.
vinjl vinjl 0 0.3
vinjh vinjh 0 pwl(0 0.7 0.2u 0.7 0.3u {0.3+step})

* sequencer outputs: inj[k] rises at pattern cycle k and is held, park rises before inj falls
vpark park 0 pwl(0 {vdd} {tlead} {vdd} {tlead+edge} {parked*vdd} {tend} {parked*vdd} {tend+edge} {vdd})
vinj0 inj0 0 pwl(0 0 {tfire} 0 {tfire+edge} {bit0*vdd} {tend+cycle} {bit0*vdd} {tend+cycle+edge} 0)
vinj1 inj1 0 pwl(0 0 {tfire+cycle} 0 {tfire+cycle+edge} {bit1*vdd} {tend+cycle} {bit1*vdd} {tend+cycle+edge} 0)
vinj2 inj2 0 pwl(0 0 {tfire+2*cycle} 0 {tfire+2*cycle+edge} {bit2*vdd} {tend+cycle} {bit2*vdd} {tend+cycle+edge} 0)
vinj3 inj3 0 0
vinj4 inj4 0 0
vinj5 inj5 0 0
vinj6 inj6 0 0
vinj7 inj7 0 0

* Copy of C_INJ for the corner's capacitance. mm_ok=0 leaves out a mismatch draw of its own, so
* that a sample compares its units against the corner's value. The 50 mV ramp keeps the current
* steady enough to integrate.
xcinj cplus 0 cap_cmim w=8.11e-6 l=8.11e-6 mm_ok=0
vcinj cplus 0 pwl(0 0 0.5u 0 0.6u 0.05)

.control
set num_threads=1

* Newton starts from the corner's operating point (benches/nodesets/channel.spice, through the testbed);
* where it fails, source stepping, and where that fails too, a 300 us power-up transient. POR
* releases within 110 us at every corner, and the post checks that it has.
optran 1 0 1 50n 300u 20u
set wr_singlescale
set wr_vecnames

* Steps of at most 10 ns on a 395 ns pulse: the post refines each peak with a parabola, and the
* 0.5 ns edges of the pins are breakpoints that the simulator steps down to.
save slow_out inj0 inj1 inj2 inj3 vdd v.xdetector.vcurrent#branch xtb.xdut.por vcinj#branch
foreach charge 10 40
  let step = $charge / 100
  alterparam step = $&step
  alterparam qdet = 0
  alterparam parked = 0

  foreach pattern 1000 1100 1010
    if $pattern = 1000
      alterparam bit0 = 1
      alterparam bit1 = 0
      alterparam bit2 = 0
    end
    if $pattern = 1100
      alterparam bit1 = 1
      alterparam bit2 = 0
    end
    if $pattern = 1010
      alterparam bit1 = 0
      alterparam bit2 = 1
    end
    reset
    tran 0.5n 11u 0 10n
    let slow = v(slow_out)
    let inj0 = v(inj0)
    let inj1 = v(inj1)
    let inj2 = v(inj2)
    let inj3 = v(inj3)
    let vdd = v(vdd)
    let por = v(xtb.xdut.por)
    wrdata pattern_{$pattern}_{$charge}fc.txt slow inj0 inj1 inj2 inj3 vdd por
  end

  * the detector carries this corner's C_INJ times the step, with every unit parked
  meas tran qcap integ i(vcinj) from=0.4u to=1u
  let c_inj = abs(qcap) / 0.05
  let qcorner = c_inj * step
  print c_inj
  alterparam qdet = $&qcorner
  alterparam parked = 1
  alterparam bit0 = 0
  alterparam bit1 = 0
  alterparam bit2 = 0
  reset
  tran 0.5n 11u 0 10n
  let slow = v(slow_out)
  let idet = i(v.xdetector.vcurrent)
  let por = v(xtb.xdut.por)
  wrdata detector_{$charge}fc.txt slow idet por
end
.endc

.end
