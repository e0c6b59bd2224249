* PUDEX idle power, taken from a transient

.include benches/testbed.spice

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xdetector in detector charge=0 start=2u
xidle vdd vinjh vinjl inj park testmode_idle
xtb vdd in slow_out fast_out vinjh vinjl inj park testbed

.control
* Newton alone does not find the operating point at every corner, so a 400 us power-up
* transient stands in for it, long enough for POR to release and the boosters to settle.
optran 0 0 0 100n 400u 0
set wr_singlescale
set wr_vecnames
save vdd vsupply#branch
tran 10n 20u 0 100n
let vdd = v(vdd)
let idd = -i(vsupply)
wrdata power.txt vdd idd
.endc

.end
