* PUDEX test mode: one playback of the sequencer, or one detector pulse, at 10 MHz

* Included by pudex.testmode after the corner's header, the cells and a .param line with
* qdet, step, fire and the pattern b7 .. b0, in a folder that holds the compiled sequencer.
* ngspice runs one Icarus simulation per process, so each playback and each detector pulse is a
* run of its own.

.include benches/testbed.spice

* 10 MHz bench clock, rising edges at 50 ns + k cycle. Reset is released at 0.2 us, the pattern
* is shifted in on the eight edges from 0.35 us and TM_FIRE is seen at the edge at 1.25 us.
* The lead-in of 32 cycles puts pattern cycle 0 at 4.45 us.
.param cycle=100n edge=0.5n tshift=0.3u tfire=1.2u tfirst={1.25u+32*cycle}

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xdetector in detector charge={qdet} start={tfirst}
xtb vdd in slow_out fast_out vinjh vinjl park inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 testbed

* test-mode levels, step = VINJH - VINJL. VINJH powers up at its idle 0.7 V and takes its level
* at 0.3 us, because the power-up transient failed at the slow corner with VINJH at 0.4 V.
vinjl vinjl 0 0.3
vinjh vinjh 0 pwl(0 0.7 0.2u 0.7 0.3u {0.3+step})

* Bench clock, digital: an analog 10 MHz clock cut every time step to 60 ps and made a run five
* times longer, and the sequencer is its only load
vclock_rate clock_rate 0 1
aclock clock_rate seq_clk bench_clock
.model bench_clock d_osc(cntl_array=[0 2] freq_array=[{1/cycle} {1/cycle}] duty_cycle=0.5 init_phase=0
+ rise_delay=0.1n fall_delay=0.1n)

* tester pins, 200 Ohm and 0.5 ns edges
vrst rst_src 0 pwl(0 0 0.2u 0 {0.2u+edge} {vdd})
vload load_src 0 pwl(0 0 {tshift} 0 {tshift+edge} {vdd} {tshift+8*cycle} {vdd} {tshift+8*cycle+edge} 0)
vfire fire_src 0 pwl(0 0 {tfire} 0 {tfire+edge} {fire*vdd} {tfire+2*cycle} {fire*vdd} {tfire+2*cycle+edge} 0)
vsdi sdi_src 0 pwl(0 0 {tshift} 0 {tshift+edge} {b7*vdd}
+ {tshift+cycle} {b7*vdd} {tshift+cycle+edge} {b6*vdd} {tshift+2*cycle} {b6*vdd} {tshift+2*cycle+edge} {b5*vdd}
+ {tshift+3*cycle} {b5*vdd} {tshift+3*cycle+edge} {b4*vdd} {tshift+4*cycle} {b4*vdd} {tshift+4*cycle+edge} {b3*vdd}
+ {tshift+5*cycle} {b3*vdd} {tshift+5*cycle+edge} {b2*vdd} {tshift+6*cycle} {b2*vdd} {tshift+6*cycle+edge} {b1*vdd}
+ {tshift+7*cycle} {b1*vdd} {tshift+7*cycle+edge} {b0*vdd} {tshift+8*cycle} {b0*vdd} {tshift+8*cycle+edge} 0)
rrst rst_src tm_rst_n 200
rload load_src tm_load 200
rfire fire_src tm_fire 200
rsdi sdi_src tm_sdi 200
crst tm_rst_n 0 0.5p
cload tm_load 0 0.5p
cfire tm_fire 0 0.5p
csdi tm_sdi 0 0.5p

* sequencer in Icarus (benches/testmode_pins.sv around rtl/tm_sequencer.sv). One threshold at
* mid-supply: with two, a rising clock passes through the unknown state, and Verilog counts 0 to x
* and x to 1 as two rising edges.
.model pin_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
.model pin_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n)
.model pin_out_inverted dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=0.5n t_fall=0.5n)
.model sequencer d_cosim simulation="ivlng" sim_args=["tm_sequencer.vvp"] delay=1n
ain [tm_rst_n tm_sdi tm_load tm_fire] [seq_rst_n seq_sdi seq_load seq_fire] pin_in
* d_cosim takes a vector MSB first: inj[7] .. inj[0]
aseq [seq_clk seq_rst_n seq_sdi seq_load seq_fire]
+ [seq_busy seq_park_n seq_inj7 seq_inj6 seq_inj5 seq_inj4 seq_inj3 seq_inj2 seq_inj1 seq_inj0] sequencer
aout [seq_busy seq_inj0 seq_inj1 seq_inj2 seq_inj3 seq_inj4 seq_inj5 seq_inj6 seq_inj7]
+ [tm_busy inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7] pin_out
apark [seq_park_n] [park] pin_out_inverted
cbusy tm_busy 0 0.5p

.control
set num_threads=1

* ngspice drops trtol to 1 when a circuit holds XSPICE devices, which made a run six times
* slower; 7 is its default and that of every other bench
set xtrtol=7

* Newton starts from the corner's operating point (benches/nodesets/channel.spice, through the
* testbed); where it fails, source stepping, then a 300 us power-up transient. No other analysis
* may come before the transient, because Icarus runs once per process.
optran 1 0 1 50n 300u 20u
set wr_singlescale
set wr_vecnames

* steps of at most 10 ns on a 395 ns pulse; the post refines each peak with a parabola
save slow_out park inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 tm_busy vdd xtb.xdut.por v.xdetector.vcurrent#branch
tran 0.5n 6.8u 0 10n
let slow = v(slow_out)
let park = v(park)
let busy = v(tm_busy)
let vdd = v(vdd)
let por = v(xtb.xdut.por)
let idet = i(v.xdetector.vcurrent)
wrdata record.txt slow park busy inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 vdd por idet
.endc

.end
