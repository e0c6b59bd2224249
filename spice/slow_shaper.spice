* PUDEX slow shaper: differentiator and two bridged-T sections

* Resistors are rppd with w = 2u, R = 129.2 Ohm/um * l + 35 Ohm at typical.
* Capacitors are square cap_cmim, C = 1.5 fF/um2 * area + 40 aF/um * perimeter,
* in units of at most 74 x 74 um, under the kit's largest MIM area.

* tau_n = 226.9 ns. The ideal shaper would peak at 1.494 tau_n, and the
* amplifiers, the output filter and the 32 ns pole of R_S in pzc add about
* 55 ns, so the typical peaking time from 1% of the peak is 395 ns.

* Gain is spread as 3.5 mV/fC at DIFF, G1 = 3.6 and G2 = 1.341 (5.0 mV/fC at
* SLOW_OUT, where 0.311 x 3.5 G1 G2 = 5.25 is 5% above the ideal shaper to make
* up for the amplifiers and the output filter). Every source after the
* differentiator counts at the input divided by the gain ahead of it, so the
* gain goes as early as the swing allows. At 70 fC DIFF rises by about 240 mV
* and bt1 falls by about 280 mV at tt, 310 mV at the fast corner, where bt1
* rests near 0.53 V.

* differentiator feedback, R_0 C_0 = tau_n / A0 with A0 = 1.4766878
.subckt diff_network PZ DIFF VSS
* C_0 = N C_F (2 mV/fC) / (3.5 mV/fC) = 9.14 pF with N = 32, two units
XC0A DIFF PZ cap_cmim w=55.14e-6 l=55.14e-6 m=1
XC0B DIFF PZ cap_cmim w=55.14e-6 l=55.14e-6 m=1
* R_0 = tau_n / (A0 C_0) = 16.82 kOhm
XR0 DIFF PZ VSS rppd w=2e-6 l=129.88e-6 b=0 m=1
XCW1 PZ VSS cparasitic C=30f
XCW2 DIFF VSS cparasitic C=30f
.ends diff_network

* first bridged-T, A1 = 1.4166647, W1 = 0.5978596, G1 = 3.6
* R = 6.20 kOhm. The level is set by the resistors' noise against the
* capacitor area: R6 at 100 kOhm alone would add about 300 e- rms.
.subckt bt1_network IN VG OUT VSS
* R6 = (R1 + R2) / G1 = 3.441 kOhm
XR6 IN VG VSS rppd w=2e-6 l=26.36e-6 b=0 m=1
* R1 = R2 = R
XR1 OUT MID VSS rppd w=2e-6 l=47.68e-6 b=0 m=1
XR2 MID VG VSS rppd w=2e-6 l=47.68e-6 b=0 m=1
* C3 = tau_n / (A1 R) = 25.86 pF, four units, returned to VSS
XC3A MID VSS cap_cmim w=65.60e-6 l=65.60e-6 m=1
XC3B MID VSS cap_cmim w=65.60e-6 l=65.60e-6 m=1
XC3C MID VSS cap_cmim w=65.60e-6 l=65.60e-6 m=1
XC3D MID VSS cap_cmim w=65.60e-6 l=65.60e-6 m=1
* C2 = C3 / (1 + (W1/A1)^2) = 21.95 pF, three units
XC2A OUT VG cap_cmim w=69.79e-6 l=69.79e-6 m=1
XC2B OUT VG cap_cmim w=69.79e-6 l=69.79e-6 m=1
XC2C OUT VG cap_cmim w=69.79e-6 l=69.79e-6 m=1
XCW1 VG VSS cparasitic C=30f
XCW2 OUT VSS cparasitic C=30f
XCW3 MID VSS cparasitic C=20f
.ends bt1_network

* second bridged-T, A2 = 1.2036832, W2 = 1.2994843, G2 = 1.341
.subckt bt2_network IN VG OUT VSS
* R6 = (R1 + R2) / G2 = 18.46 kOhm
XR6 IN VG VSS rppd w=2e-6 l=142.64e-6 b=0 m=1
* R1 = R2 = R = 12.38 kOhm
XR1 OUT MID VSS rppd w=2e-6 l=95.55e-6 b=0 m=1
XR2 MID VG VSS rppd w=2e-6 l=95.55e-6 b=0 m=1
* C3 = tau_n / (A2 R) = 15.23 pF, two units, returned to VSS
XC3A MID VSS cap_cmim w=71.20e-6 l=71.20e-6 m=1
XC3B MID VSS cap_cmim w=71.20e-6 l=71.20e-6 m=1
* C2 = C3 / (1 + (W2/A2)^2) = 7.033 pF
XC2 OUT VG cap_cmim w=68.42e-6 l=68.42e-6 m=1
XCW1 VG VSS cparasitic C=30f
XCW2 OUT VSS cparasitic C=30f
XCW3 MID VSS cparasitic C=20f
.ends bt2_network

* output filter
* bt2 passes its own amplifier noise at unity gain up to its loop bandwidth,
* about 20 MHz, which adds some 160 e- rms. This RC outside the loop cuts it
* at 4 MHz. R_O is low against C_O, so that a SLOW_OUT load of 0 to 1 pF
* moves the pole by about 3% and the peaking time by about 1 ns.
.subckt output_filter IN OUT VSS
* R_O = 1.33 kOhm
XRO IN OUT VSS rppd w=2e-6 l=10.05e-6 b=0 m=1
* C_O = 30 pF, six units
XCOA OUT VSS cap_cmim w=57.68e-6 l=57.68e-6 m=1
XCOB OUT VSS cap_cmim w=57.68e-6 l=57.68e-6 m=1
XCOC OUT VSS cap_cmim w=57.68e-6 l=57.68e-6 m=1
XCOD OUT VSS cap_cmim w=57.68e-6 l=57.68e-6 m=1
XCOE OUT VSS cap_cmim w=57.68e-6 l=57.68e-6 m=1
XCOF OUT VSS cap_cmim w=57.68e-6 l=57.68e-6 m=1
.ends output_filter

.subckt slow_shaper VDD VSS PZ VIN_REF POR IB_DIFF IB_BT1 IB_BT2 SLOW_OUT

* REFS for every stage, and bt2's reference a fixed fraction below it
xref VDD VSS VIN_REF POR REFS REF2 slow_reference

* differentiator, DIFF rises
xdiff_amp VDD VSS REFS PZ DIFF IB_DIFF shaper_amp
xdiff_net PZ DIFF VSS diff_network

* bt1, falls
xbt1_amp VDD VSS REFS VG1 BT1 IB_BT1 shaper_amp
xbt1_net DIFF VG1 BT1 VSS bt1_network

* bt2, rises
xbt2_amp VDD VSS REF2 VG2 BT2 IB_BT2 shaper_amp
xbt2_net BT1 VG2 BT2 VSS bt2_network
xfilter BT2 SLOW_OUT VSS output_filter

.ends slow_shaper
