* PUDEX with its detector, output loads and pin source impedances

.include spice/slow_shaper.spice
.include spice/fast_shaper.spice
.include spice/pudex.spice

* SLOW_OUT load, the largest that the datasheet allows unless a run sets another
.param slow_load=1p

.subckt testbed VDD IN SLOW_OUT FAST_OUT VINJH_PIN VINJL_PIN PARK_PIN
+ INJ0_PIN INJ1_PIN INJ2_PIN INJ3_PIN INJ4_PIN INJ5_PIN INJ6_PIN INJ7_PIN

* 2 pF detector
cdetector IN 0 2p

* next stages
cslow SLOW_OUT 0 {slow_load}
cfast FAST_OUT 0 0.2p

* pin drivers and bond wires, estimated
rinjh VINJH_PIN VINJH 50
cinjh VINJH 0 0.5p
rinjl VINJL_PIN VINJL 50
cinjl VINJL 0 0.5p
rpark PARK_PIN PARK 200
cpark PARK 0 20f
rinj0 INJ0_PIN INJ0 200
cinj0 INJ0 0 20f
rinj1 INJ1_PIN INJ1 200
cinj1 INJ1 0 20f
rinj2 INJ2_PIN INJ2 200
cinj2 INJ2 0 20f
rinj3 INJ3_PIN INJ3 200
cinj3 INJ3 0 20f
rinj4 INJ4_PIN INJ4 200
cinj4 INJ4 0 20f
rinj5 INJ5_PIN INJ5 200
cinj5 INJ5 0 20f
rinj6 INJ6_PIN INJ6 200
cinj6 INJ6 0 20f
rinj7 INJ7_PIN INJ7 200
cinj7 INJ7 0 20f

xdut VDD 0 IN SLOW_OUT FAST_OUT VINJH VINJL PARK INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 pudex

.ends testbed

* 1.8 ns detector current with 0.2 ns edges, measured by vcurrent
.subckt detector IN charge=40f start=2u
icharge 0 pulse pwl(0 0 {start} 0 {start+0.2n} {charge/1.8n} {start+1.8n} {charge/1.8n} {start+2n} 0)
vcurrent pulse IN 0
.ends detector

* test-mode pins at rest
.subckt testmode_idle VDD VINJH VINJL PARK INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7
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
.ends testmode_idle

* Starting guesses for Newton at the channel's operating point, by corner (make nodesets), for an
* instance named xtb with the bench nets above. Without them ngspice falls back to a 300 us
* power-up transient for every analysis.
.include benches/nodesets/channel.spice
