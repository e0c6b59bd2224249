# Crossings, overload and start-up

These runs sit outside CI. The crossings combine the ends of the specification's supply and
temperature ranges with process and passive corners that the sign-off corners do not pair. Every
figure below comes from `make crossings` (`signoff sim studies/crossings.toml`, no mismatch) of
commit e45673b on the channel with the extracted CSA, except the start-up table, which comes from
the startup bench alone at the same crossings of commit b7a26c1; the other blocks are schematics.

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
| ss_low_hot | **483.9** | 0.57 | 0.13 | 37.6 |
| ff_low_hot | 323.8 | 0.56 | 0.47 | 26.2 |
| ff_high_cold | **317.6** | 0.54 | 0.10 | 25.5 |
| tt_wcs | 477.6 | 0.54 | 0.07 | 36.4 |
| tt_bcs | **319.9** | 0.57 | 0.09 | 26.3 |
| ss_bcs | **318.4** | 0.60 | 0.34 | 27.9 |
| ff_wcs | **482.6** | 0.51 | 0.24 | 36.0 |

The peaking time leaves its 320 to 480 ns window at five crossings, by up to 3.9 ns (3.9 ns over
at ss_low_hot, 85 C, and 2.4 ns under at ff_high_cold, -20 C). It follows the shaper's rppd and
cap_cmim time constants, which move by about 19% between the wcs and bcs passives, and it grows
by 6 to 8 ns from -20 C to 85 C (475.6 ns at slow against 483.9 ns at ss_low_hot, 323.4 ns at
fast against 317.6 ns at ff_high_cold). The sign-off corners pair the wcs passives with the cold
end and the bcs passives with the hot end, so the two effects partly cancel there. The crossings
spread the time constants by 1.52 times while the window is 1.50 wide, so no centring of the
untrimmed shaper meets all of them; the case is listed in the pending list. The fast path stays
within 22 to 40 ns everywhere (tau 23 ns since commit e45673b).

Three centrings of the slow shaper were tried. The third scales every shaper resistor by 0.998
(tau_n 243.2 ns, commit 48b4e59), which puts the worst crossing above the window and the worst below
it equally far out. The pulse bench alone at the crossings and the sign-off corners
(`signoff sim studies/crossings.toml pulse --samples 0`) gave:

| Corner | Peaking time (ns), commit 48b4e59 |
|---|---|
| ss_low_hot | **483.0** |
| ff_low_hot | 323.2 |
| ff_high_cold | **317.0** |
| tt_wcs | 476.7 |
| tt_bcs | **319.3** |
| ss_bcs | **317.9** |
| ff_wcs | **481.7** |
| slow | 474.7 |
| fast | 322.8 |

| Centring | Commit | Typical peaking time (ns) | Worst excursion (ns) |
|---|---|---|---|
| 1 | bb76c86 | 395.8 | 6.7 |
| 2 | 5512109 | 394.9 | 3.9 |
| 3 | 48b4e59 | 394.2 | 3.0 |

Three nanoseconds is the least that any centring can leave, because the two worst crossings lie
1.524 times apart against the window's 1.500.

## Loops

| Corner | pm_csa | pm_boost_n | pm_boost_p | pm_diff | pm_shaper1 | pm_shaper2 | pm_fast |
|---|---|---|---|---|---|---|---|
| ss_low_hot | 82.7 | 72.7 | 97.8 | 69.4 | 71.3 | 77.2 | 90.0 |
| ff_low_hot | 88.3 | 72.6 | 98.2 | 62.2 | 63.4 | 71.2 | 89.5 |
| ff_high_cold | 88.7 | 69.5 | 96.5 | 61.5 | 57.1 | 65.4 | 81.2 |
| tt_wcs | 82.8 | 68.4 | 96.6 | 69.5 | 67.4 | 74.9 | 84.7 |
| tt_bcs | 87.2 | 68.6 | 97.4 | 61.8 | 59.8 | 67.4 | 85.9 |
| ss_bcs | 89.2 | 67.0 | 97.6 | 62.1 | 58.0 | 65.6 | 86.1 |
| ff_wcs | 82.8 | 70.8 | 96.3 | 68.2 | 69.3 | 77.0 | 85.8 |

Phase margins are in degrees, at least 45 everywhere. The boosters keep their gain and corner
inside the project's rows (nMOS 23.0 to 30.7 dB and 813 Hz to 4.0 kHz, pMOS 16.0 to 18.2 dB and
759 Hz to 3.2 kHz).

## Start-up

`signoff sim studies/crossings.toml startup` at the seven crossings, commit b7a26c1.

| Corner | Bias within 5% (us) | CSA nodes within 10 mV (us) | Top plates from VPARK (mV) |
|---|---|---|---|
| ss_low_hot | 33.9 | 204.0 | 4.2e-05 |
| ff_low_hot | 23.1 | 79.2 | 4.9e-05 |
| ff_high_cold | 22.9 | 73.0 | 3.8e-06 |
| tt_wcs | 32.7 | 141.3 | 2e-05 |
| tt_bcs | 24.0 | 101.3 | 1.9e-05 |
| ss_bcs | 26.3 | 149.7 | 3.6e-05 |
| ff_wcs | 29.9 | 101.7 | 4.6e-06 |

Every crossing now runs through. Earlier runs stopped with "timestep too small" on VDD in the
step where POR began to fall, at ss_bcs (commit bb76c86) and then at ff_high_cold (commit
5512109); the POR chain's last two inverters now drive that edge with 1 um channels (Design
notes, Simulation).

## Start-up from other supply ramps

`make startup-ramps` (commit b7a26c1) runs the startup bench with ramps of 1 us and 1 ms instead of
10 us, at tt and slow. Times count from the start of the ramp.

| Corner | Ramp | Bias within 5% (us) | CSA nodes within 10 mV (us) | Top plates from VPARK (mV) |
|---|---|---|---|---|
| tt | 1 us | 23.3 | 115.9 | 0.00002 |
| tt | 1 ms | 928.9 | 1621.6 | 0.006 |
| slow | 1 us | 30.6 | 214.6 | 0.00004 |
| slow | 1 ms | 946.1 | 1595.3 | 0.003 |

With the 1 ms ramp the bias currents follow the supply and come within 5% of their final values
before the ramp ends, and the CSA nodes settle 0.6 ms after it ends. The start-up rows are stated
for the bench's 10 us ramp, so the 1 ms figures are records, not misses (`make startup-ramps`
exits non-zero because signoff holds them to those rows). The top plates stay parked throughout.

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
