* PUDEX with its detector, output loads and pin source impedances

.include spice/slow_shaper.spice
.include spice/fast_shaper.spice
.include spice/pudex.spice

.subckt testbed VDD IN SLOW_OUT FAST_OUT VINJH_PIN VINJL_PIN INJ_PIN PARK_PIN

* 2 pF detector
cdetector IN 0 2p

* next stages
cslow SLOW_OUT 0 1p
cfast FAST_OUT 0 0.2p

* pin drivers and bond wires, estimated
rinjh VINJH_PIN VINJH 50
cinjh VINJH 0 0.5p
rinjl VINJL_PIN VINJL 50
cinjl VINJL 0 0.5p
rinj INJ_PIN INJ 200
cinj INJ 0 20f
rpark PARK_PIN PARK 200
cpark PARK 0 20f

xdut VDD 0 IN SLOW_OUT FAST_OUT VINJH VINJL INJ PARK pudex

.ends testbed

* 1.8 ns detector current with 0.2 ns edges, measured by vcurrent
.subckt detector IN charge=40f start=2u
icharge 0 pulse pwl(0 0 {start} 0 {start+0.2n} {charge/1.8n} {start+1.8n} {charge/1.8n} {start+2n} 0)
vcurrent pulse IN 0
.ends detector

* test-mode pins at rest
.subckt testmode_idle VDD VINJH VINJL INJ PARK
vinjh VINJH 0 0.7
vinjl VINJL 0 0.3
rinj INJ 0 1
rpark PARK VDD 1
.ends testmode_idle
