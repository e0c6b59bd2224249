* PUDEX test mode: this corner's C_INJ, for the detector pulse of equal nominal charge

* Included by pudex.testmode after the corner's header. mm_ok=0 leaves out a mismatch draw of
* its own, so that a sample compares its units against the corner's value. The 50 mV ramp keeps
* the current steady enough to integrate.

xcinj cplus 0 cap_cmim w=8.11e-6 l=8.11e-6 mm_ok=0
vcinj cplus 0 pwl(0 0 0.5u 0 0.6u 0.05)

.control
set num_threads=1
tran 1n 1u
meas tran qcap integ i(vcinj) from=0.4u to=1u
let c_inj = abs(qcap) / 0.05
print c_inj
.endc

.end
