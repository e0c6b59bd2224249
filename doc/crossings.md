# Crossings, overload and start-up

These runs sit outside CI. The crossings combine the ends of the specification's supply and
temperature ranges with process and passive corners that the sign-off corners do not pair. Every
figure below comes from `make crossings` (`signoff sim studies/crossings.toml`, no mismatch) of
commit bb76c86 on the channel with the extracted CSA; the other blocks are schematics.

| Corner | Process | VDD | Temp | Passives |
|---|---|---|---|---|
| ss_low_hot | ss | 1.08 V | 85 C | wcs |
| ff_low_hot | ff | 1.08 V | 85 C | bcs |
| ff_high_cold | ff | 1.32 V | -20 C | bcs |
| tt_wcs | tt | 1.2 V | 27 C | wcs |
| tt_bcs | tt | 1.2 V | 27 C | bcs |
| ss_bcs | ss | 1.08 V | -20 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |

## Channel

| Corner | Peaking time (ns) | Undershoot (%) | Test charge error (%) | Fast peaking (ns) |
|---|---|---|---|---|
| ss_low_hot | **486.7** | 0.67 | 0.20 | 39.1 |
| ff_low_hot | 326.3 | 0.70 | 0.46 | 26.3 |
| ff_high_cold | **317.5** | 0.61 | 0.26 | 26.7 |
| tt_wcs | 478.8 | 0.61 | 0.09 | 38.5 |
| tt_bcs | 320.6 | 0.65 | 0.13 | 26.9 |
| ss_bcs | **319.1** | 0.69 | 0.14 | 27.4 |
| ff_wcs | **483.9** | 0.58 | 0.27 | 38.3 |

The peaking time leaves its 320 to 480 ns window at four crossings, by up to 6.7 ns. It follows
the shaper's rppd and cap_cmim time constants, which move by about 19% between the wcs and bcs
passives, and it grows by about 7 to 10 ns from -20 C to 85 C (476.7 ns at slow against 486.7 ns
at ss_low_hot, 324.2 ns at fast against 317.5 ns at ff_high_cold). The sign-off corners pair the
wcs passives with the cold end and the bcs passives with the hot end, so the two effects partly
cancel there. The channel is untrimmed, so there is no
mend within the circuit short of a narrower passive spread; the case is listed in the pending list.

## Loops

| Corner | pm_csa | pm_boost_n | pm_boost_p | pm_diff | pm_shaper1 | pm_shaper2 | pm_fast |
|---|---|---|---|---|---|---|---|
| ss_low_hot | 81.7 | 72.9 | 97.7 | 73.9 | 80.2 | 83.2 | 88.8 |
| ff_low_hot | 87.9 | 72.7 | 98.2 | 68.0 | 71.6 | 81.5 | 88.3 |
| ff_high_cold | 88.7 | 69.6 | 96.4 | 70.1 | 68.3 | 74.7 | 80.7 |
| tt_wcs | 81.7 | 68.5 | 96.5 | 75.3 | 78.8 | 83.1 | 84.0 |
| tt_bcs | 86.3 | 68.7 | 97.4 | 68.9 | 70.0 | 75.1 | 85.0 |
| ss_bcs | 87.3 | 67.1 | 97.6 | 69.9 | 69.5 | 75.5 | 85.0 |
| ff_wcs | 82.4 | 70.9 | 96.2 | 73.8 | 78.7 | 81.8 | 85.0 |

Phase margins are in degrees, at least 45 everywhere. The boosters keep their gain and corner
inside the project's rows (nMOS 23.0 to 30.7 dB and 813 Hz to 4.1 kHz, pMOS 16.0 to 18.2 dB and
759 Hz to 3.2 kHz).

## Start-up

| Corner | Bias within 5% (us) | CSA nodes within 10 mV (us) | Top plates from VPARK (mV) |
|---|---|---|---|
| ss_low_hot | 33.7 | 203.8 | 0.0002 |
| ff_low_hot | 23.1 | 79.2 | 0.0002 |
| ff_high_cold | 22.9 | 72.9 | 0.00004 |
| tt_wcs | 32.7 | 141.4 | 0.00004 |
| tt_bcs | 24.0 | 101.3 | 0.00009 |
| ss_bcs | failed | failed | failed |
| ff_wcs | 30.0 | 101.6 | 0.00003 |

At ss_bcs the start-up transient stopped at 82 us with "timestep too small" on VDD, where POR
releases, as it did at the slow corner with steps of 0.1 us. This is a failure of the
simulation, not a figure of the circuit, and it is listed in the pending list.

## Start-up from other supply ramps

`make startup-ramps` (commit bb76c86) runs the startup bench with ramps of 1 us and 1 ms instead of
10 us, at tt and slow. Times count from the start of the ramp.

| Corner | Ramp | Bias within 5% (us) | CSA nodes within 10 mV (us) | Top plates from VPARK (mV) |
|---|---|---|---|---|
| tt | 1 us | 23.3 | 115.9 | 0.00006 |
| tt | 1 ms | 928.9 | 1620.5 | 0.006 |
| slow | 1 us | 30.5 | 214.8 | 0.00005 |
| slow | 1 ms | 946.1 | 1595.3 | 0.003 |

With the 1 ms ramp the bias currents follow the supply and come within 5% of their final values
before the ramp ends, and the CSA nodes settle 0.6 ms after it ends. The start-up rows are stated
for the bench's 10 us ramp, so the 1 ms figures are records, not misses. The top plates stay
parked throughout.

## Overload

`make overload` (commit bb76c86) puts 700 fC on IN, then 40 fC pulses 100 us and 1 ms after it,
and compares their peaks with a clean 40 fC pulse. Recovery is the time after the overload until
a stage's output stays within its tolerance of the level before it; a stage still outside when
the 100 us pulse arrives is given with its offset instead.

| Corner | CSA_OUT at 100 us | diff | bt1 | SLOW_OUT | FAST_OUT | 40 fC at 100 us, slow / fast | 40 fC at 1 ms, slow / fast |
|---|---|---|---|---|---|---|---|
| tt | 499 mV off | 1.1 us | 1.6 us | 1.8 us | 0.24 us | -87.6% / -87.0% | +0.32% / -0.21% |
| slow | 571 mV off | 1.3 us | 1.9 us | 2.3 us | 0.56 us | -92.2% / -91.7% | -5.9% / -6.3% |
| fast | 385 mV off | 0.9 us | 46.9 us | 1.5 mV off | 0.19 us | -73.9% / -72.7% | +0.29% / -0.14% |

700 fC is 1.4 V on C_F, so the CSA saturates and leaves its range until M_F has drained the
charge. The shaper stages recover within a few microseconds of the overload (bt1 within 47 us at
the fast corner, and SLOW_OUT still 1.5 mV off there at 100 us), but a pulse 100 us later finds
the CSA still saturated and reads 74 to 92% low. One millisecond later the peaks are back within
0.4% at tt and fast; at the slow corner, where R_F is largest (234 MOhm), they still read 6% low.

## Test mode beyond the sign-off patterns

`make testmode-records` (commit bb76c86) at the fast corner, where the CSA has the least room.

Pattern 11111111 at 10 fC: each of the eight injections steps CSA_OUT by 17.57, 17.54, 17.53,
17.51, 17.50, 17.49, 17.48 and 17.46 mV (0.6% less by the last, as the CSA's output falls by
157 mV in all), and SLOW_OUT peaks at 217.7 mV, 4.49 times a single injection's 48.5 mV, since the
eight pulses 100 ns apart pile up on a 395 ns shaper.

Pattern 1100 at 40 fC fired twice with the cool-down between: the second firing starts with
CSA_OUT 2.3 mV from where the first started, and its SLOW_OUT peak of 376.68 mV is 0.004% below
the first one's 376.70 mV.
