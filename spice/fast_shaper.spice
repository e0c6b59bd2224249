* PUDEX fast shaper: CR-RC around fast_amp, fed from CSA_OUT

* Resistors are rppd with w = 0.5u, 258 Ohm/sq plus 70 Ohm per head.
* Capacitors are square cap_cmim, C = 1.5 fF/um2 * area + 40 aF/um * perimeter.
* The transfer function is H(s) = -s Cd Rf / ((1 + s R1 Cd)(1 + s Rf Cf)).
* With R1 Cd = Rf Cf = tau the step response peaks at t = tau with
* (Cd/Cf) dV/e, so the 2 mV/fC step at CSA_OUT gives about 1.15 mV/fC at
* FAST_OUT once the CSA rise and the amplifier bandwidth are counted.
* FAST_OUT rests at VIN_REF and rises, 70 fC reaching about 80 mV.

* tau = 25.3 ns. With R_S in pzc keeping C_PZC off CSA_OUT the CSA rise adds
* little, and this tau puts the fast and slow corners equally far, in ratio,
* inside 22 to 40 ns.

* feedback and input network, kept apart so the loop bench can break it
.subckt fast_network CSA_OUT VIRT OUT VSS

* Cd = 0.80 pF, bottom plate on the driven side
xcd MID CSA_OUT cap_cmim w=23.04u l=23.04u

* R1 = tau / Cd = 25.3 ns / 0.80 pF = 31.6 kOhm
xr1 MID VIRT VSS rppd w=0.5e-6 l=61.16e-6 b=0

* Cf = Cd / 2 = 0.40 pF, bottom plate on the output
xcf VIRT OUT cap_cmim w=16.28u l=16.28u

* Rf = tau / Cf = 25.3 ns / 0.40 pF = 63.2 kOhm, also sets the output DC level
xrf OUT VIRT VSS rppd w=0.5e-6 l=122.41e-6 b=0

* wire loads
xwv VIRT VSS cparasitic C=10f
xwo OUT VSS cparasitic C=10f
.ends fast_network

.subckt fast_shaper VDD VSS CSA_OUT VIN_REF IB_FAST FAST_OUT
xamp VDD VSS VIN_REF VIRT FAST_OUT IB_FAST fast_amp
xnet CSA_OUT VIRT FAST_OUT VSS fast_network
.ends fast_shaper
