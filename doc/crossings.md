# Crossings, overload and start-up

These runs sit outside CI. The crossings combine the ends of the specification's supply and
temperature ranges with process and passive corners that the sign-off corners do not pair. The
crossing and start-up tables come from `make crossings` and `make startup-ramps` (`signoff sim
studies/crossings.toml`, no mismatch) of commit 554a0cd on the channel with the extracted CSA;
the other blocks are schematics. The overload and test-mode records at the end come from commit
e45673b, an earlier circuit.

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

The peaking time is given with the testbed's 1 pF on SLOW_OUT and with SLOW_OUT unloaded, the two
ends of the load that the datasheet allows. The other figures are with 1 pF.

| Corner | Peaking time, 1 pF (ns) | Peaking time, unloaded (ns) | Undershoot (%) | Test charge error (%) | Fast peaking (ns) |
|---|---|---|---|---|---|
| ss_low_hot | **483.4** | **482.2** | 0.57 | 0.36 | 36.2 |
| ff_low_hot | 323.5 | 322.5 | 0.56 | 0.49 | 24.7 |
| ff_high_cold | **316.7** | **315.8** | 0.52 | not measured | 24.1 |
| tt_wcs | 475.9 | 474.7 | 0.53 | 0.32 | 35.6 |
| tt_bcs | **319.5** | **318.5** | 0.55 | 0.34 | 24.5 |
| ss_bcs | **318.8** | **317.9** | 0.60 | 0.44 | 24.7 |
| ff_wcs | 479.5 | 478.3 | 0.50 | 0.39 | 35.6 |

The peaking time leaves its 320 to 480 ns window at four crossings, by up to 3.4 ns with 1 pF
(3.4 ns over at ss_low_hot, 85 C, and 3.3 ns under at ff_high_cold, -20 C) and by up to 4.2 ns
unloaded (315.8 ns at ff_high_cold). It follows the shaper's rppd and cap_cmim time constants,
which move by about 19% between the wcs and bcs passives, and it grows by 5 to 8 ns from -20 C to
85 C (475.0 ns at slow against 483.4 ns at ss_low_hot, 322.0 ns at fast against 316.7 ns at
ff_high_cold). The sign-off corners pair the wcs passives with the cold end and the bcs passives
with the hot end, so the two effects partly cancel there. The SLOW_OUT load of 1 pF adds 0.9 to
1.2 ns. The crossings spread the time constants by 1.52 times while the window is 1.50 wide,
so no centring of the untrimmed shaper meets all of them; the case is listed in the pending list.
The fast path stays within 22 to 40 ns everywhere.

At ff_high_cold the testmode bench stopped in its operating point (Design notes, Simulation), so
the test charge there is not measured and stands in the pending list.

The slow shaper is centred between the two worst crossings with 1 pF, so that the worst above the
window and the worst below it lie equally far out. The pulse bench alone at the sign-off corners
(`signoff sim studies/crossings.toml pulse --samples 0`, commit 554a0cd) gives:

| Corner | Peaking time, 1 pF (ns) | Peaking time, unloaded (ns) |
|---|---|---|
| tt | 393.8 | 392.8 |
| slow | 475.0 | 473.9 |
| fast | 322.0 | 321.0 |

| Centring | Commit | Typical peaking time (ns) | Worst excursion at a crossing, 1 pF (ns) |
|---|---|---|---|
| 1 | bb76c86 | 395.8 | 6.7 |
| 2 | 5512109 | 394.9 | 3.9 |
| 3 | 48b4e59 | 394.2 | 3.0 |
| 4 | 554a0cd | 393.8 | 3.4 |

Each centring balances the circuit of its commit. About 3.3 ns is the least that any centring of
the present circuit can leave, because its two worst crossings lie 1.526 times apart against the
window's 1.500.

## Loops

| Corner | pm_csa | pm_boost_n | pm_boost_p | pm_diff | pm_shaper1 | pm_shaper2 | pm_fast |
|---|---|---|---|---|---|---|---|
| ss_low_hot | 71.5 | 72.8 | 98.2 | 91.1 | 85.6 | 89.8 | 88.9 |
| ff_low_hot | 80.9 | 72.3 | 98.6 | 83.5 | 79.2 | 82.8 | 88.6 |
| ff_high_cold | 80.4 | 68.8 | 96.6 | 70.6 | 67.1 | 77.2 | 80.9 |
| tt_wcs | 72.0 | 67.6 | 96.8 | 82.3 | 77.7 | 86.9 | 84.1 |
| tt_bcs | 76.5 | 67.7 | 97.7 | 78.0 | 73.4 | 79.8 | 85.1 |
| ss_bcs | 73.3 | 65.4 | 98.1 | 79.0 | 73.1 | 79.5 | 85.0 |
| ff_wcs | 76.5 | 70.9 | 96.5 | 82.4 | 79.4 | 87.3 | 85.3 |

Phase margins are in degrees, at least 45 everywhere. The boosters keep their gain and corner
inside the project's rows (nMOS 22.3 to 30.7 dB and 770 Hz to 3.2 kHz, pMOS 15.9 to 18.1 dB and
761 Hz to 3.2 kHz).

## Start-up

The startup bench at the seven crossings, from a 10 us supply ramp.

| Corner | Bias within 5% (us) | CSA nodes within 10 mV (us) | Top plates from VPARK (mV) |
|---|---|---|---|
| ss_low_hot | 33.9 | 194.2 | 8.1e-05 |
| ff_low_hot | 23.6 | 79.3 | 7.0e-05 |
| ff_high_cold | 23.2 | 82.5 | 1.6e-05 |
| tt_wcs | 32.8 | 144.3 | 5.9e-05 |
| tt_bcs | 24.2 | 101.5 | 7.9e-05 |
| ss_bcs | 26.5 | 150.9 | 1.0e-04 |
| ff_wcs | 30.4 | 102.4 | 4.9e-06 |

Every crossing runs through. Earlier runs stopped with "timestep too small" on VDD in the step
where POR began to fall, at ss_bcs (commit bb76c86) and then at ff_high_cold (commit 5512109);
the POR chain's last two inverters now drive that edge with 1 um channels (Design notes,
Simulation).

## Start-up from other supply ramps

`make startup-ramps` runs the startup bench with a ramp of 1 us instead of 10 us, at tt and
slow. Times count from the start of the ramp.

| Corner | Ramp | Bias within 5% (us) | CSA nodes within 10 mV (us) | Top plates from VPARK (mV) |
|---|---|---|---|---|
| tt | 1 us | 23.8 | 117.8 | 8.4e-05 |
| slow | 1 us | 30.8 | 217.9 | 1.1e-04 |

With a 1 ms supply ramp at the slow corner the CSA's booster nodes are not within 10 mV of their
operating points 1 ms after the ramp, because POR releases their reset switches before the supply
is up. The bench takes each node's final value from its last sample, 1.19 ms after the ramp, so
it gives no settling time for a node that still drifts then, and its 1 ms runs are not quoted
here. The start-up rows are stated for the bench's 10 us ramp (`make startup-ramps` exits
non-zero because signoff holds the 1 ms runs to those rows). The top plates stay parked in every
run, within 0.006 mV of VPARK.

## Overload

`make overload` (commit e45673b) puts 700 fC on IN, then 40 fC pulses 100 us and 1 ms after it,
and compares their peaks with a clean 40 fC pulse. Recovery is the time after the overload until
a stage's output stays within its tolerance of the level before it; a stage still outside when
the 100 us pulse arrives is given with its offset instead.

| Corner | CSA_OUT at 100 us | diff | bt1 | SLOW_OUT | FAST_OUT | 40 fC at 100 us, slow / fast | 40 fC at 1 ms, slow / fast |
|---|---|---|---|---|---|---|---|
| tt | 499 mV off | 1.1 us | 1.6 us | 1.8 us | 0.21 us | -87.6% / -87.0% | +0.33% / -0.19% |
| slow | 571 mV off | 1.3 us | 1.9 us | 2.3 us | 0.26 us | -92.2% / -91.6% | -5.8% / -6.3% |
| fast | 385 mV off | 0.9 us | 56.8 us | 1.5 mV off | 0.18 us | -73.8% / -73.0% | +0.30% / -0.13% |

700 fC is 1.4 V on C_F, so the CSA saturates and leaves its range until M_F has drained the
charge. The shaper stages recover within a few microseconds of the overload (bt1 within 57 us at
the fast corner, and SLOW_OUT still 1.5 mV off there at 100 us), but a pulse 100 us later finds
the CSA still saturated and reads 73 to 92% low. One millisecond later the peaks are back within
0.4% at tt and fast; at the slow corner, where R_F is largest (234 MOhm), they still read 6% low.

## Test mode beyond the sign-off patterns

`make testmode-records` (commit e45673b) at the fast corner, where the CSA has the least room.

Pattern 11111111 at 10 fC: each of the eight injections steps CSA_OUT by 18.16, 18.15, 18.13,
18.11, 18.10, 18.08, 18.08 and 18.05 mV (0.6% less by the last, as the CSA's output falls by
157 mV in all), and SLOW_OUT peaks at 221.2 mV, 4.46 times a single injection's 49.6 mV, since the
eight pulses 100 ns apart pile up on a 395 ns shaper.

Pattern 1100 at 40 fC fired twice with the cool-down between: the second firing starts with
CSA_OUT 2.3 mV from where the first started, and its SLOW_OUT peak of 383.79 mV is 0.007% below
the first one's 383.81 mV.
