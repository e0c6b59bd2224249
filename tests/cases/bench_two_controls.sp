Loop gain of a made-up stage, title on the first line
vdd VDD 0 {vdd}
r1 VDD OUT 1k
r2 OUT 0 1k
.control
op
.endc
.control
ac dec 10 1 1meg
.endc
.end
