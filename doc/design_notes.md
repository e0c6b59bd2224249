# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from
schematic simulations in ngspice unless an entry says otherwise.

## Charge amplifier and bias

**M1 cannot give both IN at 0.45 V at ff, 85 C and 15 mS.** The operating point of M1 alone at
1 mA and 0.15 V of drain voltage was run before anything else was sized. At L = 0.5 um IN fell to
0.40 V at the fast corner. A short channel raises V_GS through the halo implant, but 100/0.15 um
gives 0.441 V at fast and 150/0.2 um gives 0.372 V. We chose 80/0.15 um, which keeps IN at
0.534 V at fast and 0.615 V at slow, and accept g_m1 of 11.1 mS at tt (8.7 mS at slow, 13.6 mS at
fast) instead of 15 mS.

**The drain of M1 spread over 0.04 to 0.21 V across corners.** The n booster input device (first
0.7/1.5 um) and M2 had different temperature coefficients. With the booster input at 0.15/0.15 um
it tracks M2, and the drain of M1 stays at 0.16 to 0.18 V.

**The booster corners sat at 50 to 140 kHz.** The pseudo-resistor from booster gate to output is
seen divided by the booster's own gain (Miller). The fix is a 500 fF coupling capacitor, four
0.15/20 um pseudo-resistor devices in series and 6 nA replicas, which put the corners at 0.5 to
5 kHz.

**The pseudo-resistor bias collapsed at ss.** The narrow trickle devices had other finger widths
than their diodes. Finger-matched dividers by 20 and replicas fixed it.

**The p booster gate stuck 60 to 110 mV off its output at the fast corner.** 44 pA of gate
leakage from a 2 um^2 input device and well leakage from pMOS reset switches flowed through the
pseudo-resistor. The input device is now 0.5/0.2 um, the pseudo-resistor is n-type and the reset
switch on that side is an nMOS alone.

**The nMOS reset switch stayed open at the slow corner.** Its V_GS was only 0.38 V, so it became a
transmission gate.

**POR released after 9 us, before the CSA had settled.** BOOSTN then sat at 1 V for milliseconds.
The POR charging current is now 12 nA, which gives a pulse of 41 to 107 us over the corners.

**VIN_REF sat 20 to 30 mV off IN.** The replica current followed the reference core while M1
followed the splitter mirror. The replica legs now copy the cascoded IB_CSA and splitter path,
which leaves 2 to 6 mV.

**The splitter carried the reference noise into the input.** The splitter mirrors IB_CSA by 42.5,
so the noise of the constant-gm core dominated ENC (1040 e- at tt). RC filters to VDD on the
splitter and M4 gates brought the whole-channel figure to 613 e- at tt.

**The booster input device and the bias lines dominated ENC.** After the splitter filters, the
whole channel still gave 613 e- rms at tt. The largest source was the flicker noise of the n booster
input M5 (0.15/0.15 um), about 360 e-. It appears on the drain of M1 and reaches the output through
M1's drain conductance, which is large at L = 0.15 um. Next came the constant-gm core (MN1, MP1,
MP2 and RS) through every bias line, and the resistors of the splitter and M4 gate filters, whose
300 kHz poles left their own noise in band. M5 is now ten fingers of the replica's width at 100 uA,
so the drain of M1, VCNR and the pseudo-resistor bias keep their levels. The splitter and M4 gate
filters are 517 kOhm with 10 pF (5 us), every mirror of the bias core takes a filtered copy of its
gate line (207 kOhm with 10 to 20 pF), and the VIN_REF and VREF2 legs carry four times their
current. ENC fell to 366 e- at tt and 406 e- at fast (schematic, noise bench). What remains is
mostly M_F, M1, M5 flicker and low-frequency core noise that reaches SLOW_OUT through VREF2, which
bt2 passes at a gain of about one below 21 kHz. The slow shaper alone gives 267 e- at tt, so the
stretch figure of 250 e- needs the slow path to change as well.

**More booster fingers broke the start-up transient.** With 20 fingers ENC was 356 e- at tt and
387 e- at fast, but the start-up bench stopped with "timestep too small" where POR releases. We
kept ten fingers. With ten, the slow corner still stopped there with a 2 us step limit, and a 0.2 us
limit runs through.

**Noise of the booster input and of M_F, second pass.** The noise-by-device target at the fast
corner gave 404 e- for the channel, with the n booster input M5 at 165 e- (almost all flicker),
M_F at 136, R_0 at 133 and M1 at 106. M5 is now a stack of five 0.15/0.15 um stages (M5A to M5E,
50 fingers each), M_F and the 16 M_PZ units are 0.15/20 um, and the booster couplings and
pseudo-resistor currents were rescaled as the entries below explain. The table gives ENC in e- rms
from the noise-by-device target (schematic) at each corner, before and after the change. Every
row other than the channel total adds its devices in quadrature.

| Source | slow before | slow after | tt before | tt after | fast before | fast after |
|---|---|---|---|---|---|---|
| M5 (five stages after) | 77 | 16 | 115 | 23 | 165 | 34 |
| M5L | 17 | 15 | 25 | 21 | 37 | 30 |
| M5 and M5L | 79 | 22 | 118 | 32 | 169 | 45 |
| M_F | 89 | 35 | 111 | 54 | 136 | 82 |
| M1 | 96 | 96 | 100 | 100 | 106 | 106 |
| M_PZ, 16 units | 22 | 9 | 27 | 14 | 34 | 21 |
| booster pseudo-resistors | 5 | 2 | 10 | 3 | 28 | 6 |
| splitter MS1 | 28 | 27 | 29 | 28 | 31 | 30 |
| RF1, RF2 | 35 | 34 | 35 | 34 | 36 | 35 |
| every csa device | 164 | 120 | 200 | 132 | 251 | 154 |
| channel | 343 | 324 | 365 | 331 | 404 | 348 |

The other figures after the change come from `signoff sim` on the schematic, except the two
levels, which are the operating point of a study run of the same netlists:

| Figure | slow | tt | fast |
|---|---|---|---|
| R_F, feedback bench (MOhm) | 195.9 | 86.9 | 36.7 |
| C_F seen by the feedback bench (fF) | 549 | 498 | 448 |
| drain of M1 (V) | 0.184 | 0.185 | 0.201 |
| IN less VIN_REF (mV) | 0.3 | 1.1 | -0.8 |
| pm_csa (deg), CSA loop gain at 100 kHz (dB) | 88.4, 48.5 | 88.5, 50.2 | 89.8, 49.2 |
| pm_boost_n (deg), gain (dB), corner (Hz) | 63.8, 31.8, 1910 | 66.3, 31.3, 2843 | 69.6, 29.0, 3764 |
| pm_boost_p (deg), gain (dB), corner (Hz) | 95.1, 18.4, 764 | 95.4, 18.5, 1252 | 95.6, 18.5, 3235 |
| startup_bias, startup_boosters (us) | 35.9, 209.2 | 28.2, 116.7 | 22.2, 75.4 |
| peaking time (ns), undershoot (%) | 476.8, 0.64 | 395.8, 0.63 | 324.2, 0.62 |
| psr (fC) | 0.27 | 0.23 | 0.24 |
| slow peak at 40 fC (mV) | 183.3 | 202.0 | 217.9 |
| noise bench, enc_schematic_e | 324.4 | 331.6 | 348.2 |

Power is 2.536 mW at tt (power bench), undershoot over 10 mismatch samples is 0.646% at worst
(pulse bench, tt), and the schematic INL at the fast corner is 0.077 %FS (linearity bench).
Because R_F is now 37 to 196 MOhm, tau_F reaches about 108 us at the slow corner. The start-up
figure at slow is CSA_OUT settling through tau_F, a test-mode cool-down of five tau_F needs about
540 us there, and the baseline shift at a given rate grows with R_F.

**M_F's noise looked like that of half its resistance.** The feedback bench gives R_F = 22.4 MOhm
at tt for the first 0.5/20 um device, yet its channel noise at IN was that of 12 MOhm. The kit's
PSP parameters set the thermal noise factor FNT to 1.85, so at V_DS = 0 the channel noise is
1.85 times 4kT/R_F. The noise target for M_F therefore needs R_F near 30 MOhm at the fast corner,
not 24.

**A longer M_F made its noise worse.** With 0.5/40 um, R_F rose to 28 MOhm at fast, but M_F went
from 136 to 156 e- (study run of the feedback bench's circuit with .noise on SLOW_OUT, fast corner,
csa with that M_F). Its gate-induced part grows as R C^2 of the channel line, eight times for twice
the length. Narrowing the channel lowers R's share and C together. 0.25/20 um gave 104 e-,
0.15/15 um 95 e-, 0.15/20 um 85 e- and 0.15/25 um 81 e- in the same study, and 0.15/20 um was
kept for its margin on R_F.

**A narrow M_F spreads R_F over the corners.** VFB comes from replica fingers of 0.5/20 um in the
bias block, and a 0.15 um channel does not track them. R_F of the 0.15/20 um device runs 196, 87
and 37 MOhm at slow, tt and fast against 35, 22 and 14 MOhm for the 0.5/20 um one (feedback
bench). The spread was 2.3 times for 0.5 um, 2.9 for 0.3 um, 4.2 for 0.2 um and 6.3 for 0.15 um
(operating-point study of single devices at each corner's IN, VFB and VWELL). The replica also
holds M_F about 20 mV below its threshold (moderate inversion, 2.8% of R per mV), not at 0.1 V of
overdrive. At 0.1 V with R_F of 24 MOhm at fast, the channel would have to be about 70 um long, and
its gate-induced noise would take M_F far over its target, so we kept moderate inversion and rely on
the longer tau_F for the undershoot. Replica fingers of the same 0.15/20 um geometry in the VFB
generator would bring the spread back to that of the generator.

**Longer booster inputs lost the V_GS tracking.** Ten times the area at L = 0.6 to 1.2 um moved
V_GS by -135 to +29 mV over the corners against the 0.15/0.15 unit, because short channels carry
the halo implant (operating point of diodes at the corner's M5 current). 100 fingers at L = 0.15 um
dropped V_GS by 150 to 244 mV. Stages of 0.15/0.15 um units in series track the unit instead. Six
or eight stages of ten fingers per stage sat 20 to 24 mV above it at every corner, and k stages
have 1/k of its flicker noise.

**An eight-stage booster input leaked off its operating point.** Eight stages of 80 fingers cut M5
to about 28 e-, but 14 um^2 of gate leaks about 50 pA at the fast corner, more than the 30 pA at
which the pseudo-resistor devices saturate. G5 sat 63 mV below BOOSTN and the drain of M1 rose to
0.244 V (study run of the channel, fast corner). Five stages leak about 19 pA. The pseudo-resistor
replica current is now 25 nA (MRNI of four fingers), so the devices carry four times more before
they saturate, and CCN is 3 pF to keep the corner. G5 now sits 11 mV below BOOSTN at fast.

**The stacked booster had too much gain for its corner and margin.** Its output resistance raised
the n booster gain from 18 to 22.5 dB up to 29 to 32 dB, the corner to 5.4 kHz at fast and the
margin at slow to 44.7 deg (loop_boost_n, study runs). CCN of 3 pF brings the corner to 1.9 to 3.8 kHz, and 100 fF
from BOOSTN to VSS moves the booster's crossing below the pole at the drain of M1, which gives 64
to 70 deg.

**The p booster corner was 488 Hz at slow and 4.9 kHz at fast.** The replica diode MRPR carried so
little current per finger that its V_GS was only 9.5 mV at the fast corner, far from saturation, so
the pseudo-resistors conducted 3.7 times more than the replica meant there. MRPI now has four
fingers, which saturates the replica at every corner, and CCP is 1.25 pF to centre the corner, which
is 764 to 3235 Hz (loop_boost_p).

**M1 with four times its gate area kept its V_GS only as a stacked pair.** At 0.98 mA and 0.19 V
on the drain (single-device sweeps at each corner), 80/0.15 um gives 0.479 V at the fast corner,
a single 160/0.3 um only 0.354 V, 96/0.5 um 0.412 V and 80/0.6 um 0.451 V with g_m of 6.2 mS,
whose lower g_m also raised every other CSA device's share. Two 160/0.15 um devices in series
with one gate keep the short channel's V_GS (0.481 V at fast) and g_m (11.6, 9.0 and 14.3 mS at
tt, slow and fast), so M1 is now M1A over M1B. M1 went from 107 to 73 e- at the fast corner. Two
200/0.15 um devices gave 6 e- less at fast only, put IN 23 mV lower (0.503 V) and needed 2.5
fingers for the 1/80 VWELL replica, so 2 x 160 was kept. The VIN_REF, VPARK and VWELL replicas
are stacked pairs at the same fractions of M1. M1's larger gate leaks more through M_F, so
CSA_OUT rests 12 mV above IN at the fast corner (3 mV before) and R_F there fell from 37 to
31 MOhm.

**Power moved with mismatch through the CSA's current reference.** Ten samples of the power bench
at tt read 2.38 to 2.71 mW (sigma 0.098 mW) around 2.54 mW. Branch currents over the same
samples (schematic CSA) gave the splitter a sigma of 4.3 %, the same as IB_CSA, which the
splitter copies 42.5 times, and the core current 2.1 %, which moves every branch together. Both
came from the 5/1 um core diode and output mirrors. At four times their area the splitter and
IB_CSA spread 2.4 % and the core 1.2 %, and the power bench over 10 samples at tt reads 2.63 to
2.81 mW (sigma 0.057 mW) around 2.71 mW (commit c649fe2, CSA extracted).


## Simulation

**Newton does not find the operating point of the channel at every corner.** The nano-ampere
replica and pseudo-resistor currents leave gmin and source stepping without a solution at the slow
corner, and once stepping landed on a state with POR asserted, so the boosters were held in reset.
ngspice's own fallback, a short transient op, also kept POR high or stopped with "timestep too
small". Every bench with an operating point now runs `optran 0 0 0 50n 300u 20u`, a 300 us
power-up transient with a 20 us supply ramp, which releases POR at every corner. Steps of 100 ns
or no ramp failed at tt and fast. The pulse measurements refuse a record in which POR is asserted.
A tight abstol (1e-14) made source stepping fail at the typical corner as well, so it is not used.

**Every analysis spent a minute on the power-up transient.** A testmode run at tt took 24 minutes
(`signoff sim signoff/pudex.toml testmode --corner tt --samples 0`), and the whole sign-off over
80 minutes. Two causes. Magic writes each finger of a transistor as its own device, so the drawn
CSA simulated 1,383 PSP devices where its schematic has 53: pudex/merge.py joins the parallel
fingers of one size, gate, bulk and pair of nets into one device with m, which the kit's
mismatch scales as 1/sqrt(m w l), and signoff/pudex.toml simulates that netlist (`make extract`).
The operating point after the power-up transient agreed with the unmerged one within 0.04 mV
at IN and the booster gates, and the transient itself went from 167 s to 43 s. Second,
`optran 0 0 0` turns off Newton's first iteration as well as gmin and source stepping (the
first three numbers switch them on), so no bench ever tried Newton. Started from the corner's
operating point as nodesets (benches/nodesets/, `make nodesets`, chosen in the deck by vdd),
Newton converges in about six iterations at every corner and on mismatch samples, and the
benches run `optran 1 0 0`, which keeps the power-up transient as the fallback. The testmode run
now takes 84 s and its figures moved by less than 0.01 %. The true operating point differs a
little from the end of the 300 us transient, whose booster gates were still settling: the pMOS
booster corner at the slow corner reads 702 Hz instead of 764 Hz. Nodesets on inner nodes of a
kit subcircuit (x1.1, a MIM's) do not parse and are left out.

**The start-up bench stopped where POR releases.** On the merged CSA netlist, steps of at most
0.1 us ended with "timestep too small" on VDD at 121 us at the slow corner, and 0.2 us failed at
slow and fast. With steps of at most 0.05 us every corner completes (bias within 5% after 36 us
and the CSA nodes within 10 mV after 220 us at the slow corner), at 4.4 minutes a run.

**The start-up bench stopped at one crossing.** At ss, 1.08 V, -20 C with bcs passives the
0.05 us steps ended with "timestep too small" on VDD at 82 us, where POR releases (`make
crossings` of commit bb76c86). After the shaper amplifier change above, the same bench runs
through there: bias within 5% after 26.4 us and the CSA nodes within 10 mV after 149.6 us
(`signoff sim studies/crossings.toml startup --corner ss_bcs`). Two variants of the deck run in
the same study, one with `option method=gear reltol=1e-4` and one with steps of at most 0.02 us,
gave the same figures to within 0.1%. The stop was a numerical event of that operating point, not
a fault of the start-up; nothing in the bias, POR or CSA changed.

**The stop moved to another crossing.** The same `make crossings` run (commit 5512109) then
stopped at ff, 1.32 V, -20 C with bcs passives: the startup bench with "timestep too small" on VDD
at 63.49 us, the instant POR began to fall, and the pulse and fast benches in their operating
point, where Newton from the fast corner's nodesets (taken at 85 C) ended in NaN and the power-up
transient started from it. At that crossing `option method=gear reltol=1e-4` stopped at the same
instant, steps of at most 0.02 us ran through (22.9 us and 72.9 us, as at commit bb76c86) with
at least 2.5 times as many steps, and 50 fF on the POR line ran through with the bench's own 0.05 us
steps (22.9 us and 72.9 us). POR drives the reset switches of the CSA and the eight injection
units across the channel, so it now carries that estimate of its wire load in the bias schematic
(CPORW). For the operating point, every bench's `optran` now allows source stepping between Newton
and the power-up transient (`optran 1 0 1`): at that crossing source stepping finds the operating
point, and the pulse and fast benches give 317.6 and 25.5 ns. At the sign-off corners Newton
converges from the nodesets, so nothing there changes.

**Start-up from a 1 us ramp then stopped at tt.** With the 50 fF, `make startup-ramps` (commit
e45673b) stopped at 70.1 us with "timestep too small" on VDD, again in the step where POR began
to fall, with `option method=gear` at the same instant, while 0.02 us steps ran through. Each
stop sat at the first step of POR's edge, which the two last inverters of the POR chain (0.13 um
channels) drove onto the reset switches of both boosters and the eight injection units. Those two
inverters now have 1 um channels at the same widths, so they drive the edge with roughly an
eighth of the current; nothing needs a fast edge there. With it, 130 us of start-up ran through at tt from the 1 us ramp and at tt, slow, fast, ss_bcs and
ff_high_cold from the 10 us ramp (study runs of the startup bench cut at 130 us), and the
records in doc/crossings.md were run again with it.

**The testmode bench lost its operating point at ff_high_cold.** After the output filter change
(commit 554a0cd), `make crossings` stopped the testmode bench at ff, 1.32 V, -20 C with bcs
passives. Newton from the fast corner's nodesets, taken at 85 C, met a singular matrix at a bt2
resistor, source stepping ended in NaN, and the power-up transient could not start from NaN. An
operating-point run of the same deck without the nodesets converged there by source stepping,
and on commit d5d9d2e the bench ran with them, so the cause is nodesets taken at another
temperature, not the circuit. The sign-off corners converge by Newton. The case stands in the
pending list until the nodesets cover the crossings too.

**The capacitance measurement of the test-mode bench lost its operating point.** The corner's
C_INJ was first taken from an AC run of a copy of the capacitor, and at the fast corner that AC
run's operating point failed while every transient of the same deck converged. A 1 V step on the
copy read 0.5% low through the capacitor's voltage coefficient, and a 50 mV step read 4% low
because the short current pulse was integrated coarsely. The copy is now ramped by 50 mV over
100 ns during the first transient, so its current is steady, and it reads 99.96 fF at tt, the same
as the AC value.

**The sign-off ran 30.2 minutes.** With the model, logic and flow benches added, `.ci/run` on a
clean clone of commit 385b973 took 1812 s on two cores, over the 30 minutes that CI aims at. The
start-up bench took 4.4 minutes a corner for 2 ms at steps of 0.05 us. It now ends 1.19 ms after
the supply ramp: from 1.2 to 2 ms the CSA nodes of that run moved by 1.4 mV at most and no settling
time by more than 0.4 us, and a tt run gave 120.3 us where the 2 ms run gave 120.6 us. The model
fault moved from the pulse bench to the channel bench, which sees it at every corner in a fifth of
the time. The clean-clone run of commit 09f5750 then took 27.0 minutes.

**An xschem netlist exited 10 with a complete netlist.** The first slow_reference schematic used
iopin for every pin while its symbol gave some pins a direction, and `xschem -q` then exits 10,
which make takes as a failure. The schematic now uses ipin and opin where the symbol says in and
out.

**Nodesets for removed nodes stop ngspice.** After the old reference filter was removed, every
bench stopped with ".nodeset syntax error" on a node that no longer existed. The nodesets of
removed instances were deleted by hand until `make nodesets` was run on the final circuit.

**The start-up bench stopped once more at the slow corner.** On commit 42bdfee the slow corner
ended with "timestep too small" on VDD at 17.3 us, before POR releases. On the next commit
(c649fe2), which changed only the shaper amplifier's output sink and the shaper resistors, the
same run completed (36.1 us and 222.8 us), so we take it as another numerical event of the
power-up rather than a fault of the start-up.


## Slow shaper

**The planned bt2 reference cannot hold SLOW_OUT above ground.** bt1 rests at VIN_REF, so with
VREF2 on the non-inverting input of bt2 the 0.18 V across R6 pulls SLOW_OUT 0.18 G2 below VREF2,
about 0.3 V below ground. The non-inverting input now takes a divider between VIN_REF and VREF2
with the section's own ratio (RB/RA = G2), so SLOW_OUT rests at VREF2. The divider draws 0.12 uA
and is filtered by 20 pF.

**A pMOS input pair does not take 0.70 V of common mode at 1.08 V, ss, -20 C.** Its source-gate
voltage alone was 0.52 V, which left no headroom for the tail. shaper_amp uses an nMOS pair, whose
lowest common mode (with the bt2 divider) is about 0.38 V at the fast corner.

**The bridged-T resistors were too noisy.** With R = 100 kOhm, R6 of bt1 alone gave about 300 e-
rms, because every source after the differentiator sees the DC gain of both bridged-T sections.
Scaling every resistor down by 4 still left 551 e- for the slow path. The resistors are now scaled
by 8 (bt1) and 4 (bt2), with the capacitors scaled up by the same factors, and the gain moves
forward to 3.0 mV/fC at DIFF, G1 = 3.2 and G2 = 1.76. That keeps 5.0 mV/fC at SLOW_OUT within the
swing limits of DIFF and bt1.

**bt2 passed its own amplifier noise up to its loop bandwidth.** That is about 20 MHz and cost
about 160 e-. An RC filter of 40 ns outside the loop cuts it at 4 MHz.

**Finite amplifier bandwidth lengthened the peaking time by 3 to 9%.** With 50 MHz of gain-bandwidth
and the output filter the typical peaking time was 432 ns. tau_n is pre-compensated to 241.8 ns
and G2 raised by 5% to restore the gain.

**The first shaper_amp missed its phase margin and noise.** The cascode bias diodes put the pMOS
cascode gate at 0.12 V, the folding sources dominated the noise and the differentiator loop had
50 degrees. The bias diodes were resized, the folding sources moved to L = 4 um, the input pair to
40/2 um and the cascodes to L = 1 um (which also halves the systematic offset), with 1.3 pF and
5 kOhm of Miller compensation.

**With the CSA drawn, the shaper amplifiers and VIN_REF still held ENC above 300 e-.** The
channel with the extracted CSA gave 332, 325 and 349 e- at tt, slow and fast. Split by device
(`make noise-devices` at each corner), the differentiator and bt1 amplifiers gave about 130 e-
each and the bias core and replicas 135 to 160 e-. Two causes. In each shaper_amp the input pair
(40/2 um, 34 uA each at tt) sat at gm/I_D of about 12 at the fast corner, so the folding sources'
current noise was referred through a small g_m1 and weighed as much as the pair itself. And the
differentiator and bt1 amplifiers took VIN_REF straight on their non-inverting inputs, where the
flicker noise of its replica and of the bias core counts like their own input noise. The pairs are
now 160/1 um (gm/I_D of about 26 at tt, the same current and twice the gate area), and a
500 kOhm, 20 pF filter (16 kHz) feeds VIN_REF to the two amplifiers as REFS. Wider pairs gave
diminishing returns: 240/1 and 320/1 um saved 4 and 6 e- more at fast. The peaking time fell by
3.6 ns with the faster amplifiers, so tau_n went from 241.8 to 243.7 ns (R_0 and the bridged-T
capacitors by 0.78%), which gives 394.9, 475.6 and 323.4 ns at tt, slow and fast (pulse bench).
The three shaper loops keep 60.6 to 74.1 degrees over tt, slow and fast (pm_diff at fast is the
least), INL is 0.30 %FS at slow, power 2.538 mW at tt, and psr 0.35 fC at fast, each from
`signoff sim` of one bench at one corner. The noise bench gives 291.2 e- at fast.

ENC in e- rms from `make noise-devices` (channel with the extracted CSA, every row but the total
in quadrature), before (commit 80ba7e7) and after the change:

| Source | slow before | slow after | tt before | tt after | fast before | fast after |
|---|---|---|---|---|---|---|
| R_0 | 124 | 124 | 128 | 128 | 132 | 132 |
| differentiator amplifier | 120 | 78 | 126 | 78 | 134 | 81 |
| bt1 amplifier | 122 | 78 | 128 | 78 | 136 | 81 |
| bt2 amplifier | 71 | 48 | 75 | 47 | 86 | 50 |
| bt1 network | 82 | 83 | 85 | 85 | 88 | 88 |
| bt2 network | 77 | 78 | 80 | 80 | 83 | 83 |
| bt2 reference divider | 47 | 47 | 48 | 48 | 51 | 50 |
| reference filter (REFS, new) | - | 29 | - | 30 | - | 30 |
| bias core and replicas | 160 | 121 | 147 | 108 | 135 | 91 |
| M1 | 97 | 98 | 101 | 101 | 107 | 107 |
| M_F | 33 | 33 | 54 | 54 | 82 | 82 |
| every csa device | 116 | 116 | 128 | 128 | 150 | 151 |
| channel | 325 | 275 | 332 | 279 | 349 | 291 |

Two more levers were tried and left out. Eight more pole-zero units (N = 24, C_0 = 8 pF, R_0 =
20.5 kOhm) took R_0 from 132 to 108 e- and the channel to 280 e- at fast, but 12 pF of C_PZC on
CSA_OUT slowed the fast path to 45.5 ns at the slow corner, against 40 ns (fast bench). Taking the
bt2 reference divider from REFS instead of VIN_REF gave 293 e- at fast against 291, a sign that VREF2
does not follow VIN_REF's noise closely enough for the divider to cancel it. The next lever is the bias core
itself, whose nMOS diode MN1 alone gives 78 e- at slow through its flicker noise.

**bt1 could not follow a piled-up test pattern.** With the bridged-T capacitors doubled, bt1's
falling output drives 22 pF of C2 into its virtual ground, and the class-A output sink of 76 uA
(about 45 uA at the slow corner) limited its slope. The second injection of 11000000 at 40 fC read
2.35 % low at slow and 1.86 % low at fast (testmode bench, commit 42bdfee), the model's slow peak
missed by 6.5 % (model bench), and INL at fast was 0.37 %FS. Twice the sink current in
shaper_amp (150 uA at tt) gives 0.37 and 0.45 % for the test charge, 0.67 % for the model and
0.04 %FS of INL at fast, at 0.26 mW more power (2.71 mW at tt). One and a half times the sink gave
0.79 % at fast for 2.58 mW, and bt1 back at its old resistor level with the old sink gave 0.86 %
at fast with 5 e- more ENC, so the doubled sink was kept.

**The differentiator kept its margin at N = 32.** The plan expected pm_diff to fall to about 43
degrees when C_0 and C_PZC doubled. With R_S in front of C_PZC the load above 5 MHz is mostly
resistive, and pm_diff rose (63.9 degrees at fast before the other changes; with R_S replaced by
1 Ohm it read 58.8). The shaper amplifier needed no change for it.


**The peaking time was centred again after the noise changes.** R_S added a 32 ns pole and the
amplifiers changed, so the shaper's resistors were scaled three times with the capacitors kept.
Centred between the slow and fast corners (tau_n 225.7 ns, commit c649fe2) the pulse bench gave
394.7, 476.1 and 322.9 ns at tt, slow and fast, and the crossings left the window by up to
4.3 ns (484.3 ns at ss_low_hot, 317.6 ns at ff_high_cold). Centred between those two crossings
(tau_n 225.1 ns, commit e5b03a8) they read 483.3 and 316.9 ns, 3.3 and 3.1 ns outside, while tt,
slow and fast read 393.9, 475.0 and 322.2 ns. The second centring was kept, because it leaves
the least excursion at the crossings and still 2.2 ns at the fast corner.

**A light SLOW_OUT load took the peaking time under 320 ns at the fast corner.** The 4 kOhm,
10 pF output filter took the SLOW_OUT load into the shaper's last pole, about 2.8 ns of peaking
time per pF at fast, and every channel bench loaded SLOW_OUT with the 1 pF that the datasheet
allows at most. Unloaded, the pulse bench gave 319.3 ns at fast (commit d5d9d2e, CSA extracted).
The filter keeps its 40 ns at a lower impedance, so that the load is a smaller part of its
capacitance. Before re-centring, the pulse bench at fast gave these peaking times (study runs on
commit d5d9d2e with the filter changed, CSA extracted):

| R_O, C_O | Unloaded | 1 pF | Change per pF |
|---|---|---|---|
| 4 kOhm, 10 pF | 319.3 ns | 322.2 ns | 2.8 ns |
| 2 kOhm, 20 pF | 319.1 ns | 320.5 ns | 1.4 ns |
| 1 kOhm, 40 pF | 318.8 ns | 319.5 ns | 0.7 ns |

Once the shaper resistors are scaled to balance the worst crossings again, 2 kOhm leaves about
0.5 ns above 320 ns at fast unloaded and 1 kOhm about 1.2 ns (estimates from the crossings of
those runs). We took 1.33 kOhm and 30 pF (six 5 pF units), which leaves 1.0 ns, since 1 kOhm
would add another 10 pF for 0.2 ns. The resistors went up by 0.8 % (tau_n 226.9 ns). On commit
554a0cd (pulse bench, CSA extracted) the peaking time is 393.8, 475.0 and 322.0 ns at tt, slow
and fast with 1 pF, and 392.8, 473.9 and 321.0 ns unloaded. The worst crossings with 1 pF read
483.4 ns at ss_low_hot and 316.7 ns at ff_high_cold, 3.4 and 3.3 ns outside the window, against
3.3 and 3.1 ns on commit d5d9d2e. bt2's amplifier now sees a more resistive load above 4 MHz, and
pm_shaper2 at fast rose from 77.6 to 81.1 degrees (loop_shaper2 bench on both commits).

## Noise from 1 Hz

The noise bench integrates the output spectrum from 1 Hz to 100 MHz, since a pulse-height
measurement over a second sees the baseline wander as well. It also prints the share of the noise
power below 1 kHz (enc_low_pct) and the ENC above 1 kHz. `make noise-devices` uses the same band
and adds each device into one of six block groups: the CSA with its filters, pzc with the
differentiator network, the three shaper amplifiers, the bridged-T resistors with the output
filter, the bias block with the slow-path references, and the injection units.

The channel as it stood (commit 260f45b, CSA extracted) gave these figures. The group figures
count the series resistors of the kit's MIM capacitors, under 0.5 e- in all, with the bench.

| Figure, e- rms | tt | slow | fast |
|---|---|---|---|
| enc_e from 1 Hz | 299.5 | 300.8 | 305.7 |
| share below 1 kHz | 19.4 % | 24.1 % | 14.0 % |
| ENC above 1 kHz | 268.9 | 262.1 | 283.5 |
| CSA | 132.9 | 121.4 | 154.7 |
| pzc and differentiator network | 128.8 | 124.4 | 133.8 |
| shaper amplifiers | 128.4 | 128.0 | 133.5 |
| shaper resistors and output filter | 119.4 | 115.6 | 123.7 |
| bias and references | 156.1 | 173.8 | 134.5 |
| injection | 1.5 | 0.6 | 3.7 |

Below 1 kHz the fast corner carried 114 e-, of which 98 e- came from the bias block (the core
diode MN1, the VREF2 leg and the VCNR diode) and 58 e- from the shaper amplifiers' flicker noise.
Both reach SLOW_OUT after the differentiator, the only zero at DC, so the shaper passes them at
their full DC gain.

The changes went in the order below. Each row gives the split at the fast corner from `make
noise-devices` on the commit named, CSA extracted. The stacked M1 was designed beside the other
changes and merged after the pole-zero step, so its row comes later than in the plan.

| Step, commit | Total | CSA | pzc, diff network | amplifiers | resistors | bias, references |
|---|---|---|---|---|---|---|
| as it stood, 260f45b | 305.0 | 154.7 | 133.8 | 133.5 | 123.7 | 134.5 |
| one reference, 3af7ebb | 292.9 | 155.5 | 134.5 | 134.1 | 124.4 | 100.3 |
| N = 32 behind R_S, e78348f | 282.4 | 154.1 | 101.1 | 139.2 | 126.7 | 102.2 |
| gain forward and resistors halved, 8ebf1ca with the 160/1 um pairs | 251.9 | 154.8 | 94.8 | 121.2 | 82.7 | 95.1 |
| input pairs 320/1 um, 8ebf1ca | 244.6 | 154.7 | 94.8 | 105.2 | 82.6 | 95.0 |
| stacked M1, 6459e1d | 229.6 | 137.8 | 94.9 | 105.3 | 82.7 | 82.6 |
| bias core at four times its area, no VREF2 leg, 166dfb1 | 221.8 | 138.4 | 95.0 | 105.9 | 82.6 | 54.7 |
| output sink doubled and centred, c649fe2 | 220.0 | 137.7 | 94.7 | 106.1 | 82.2 | 53.3 |

The final circuit (commit c649fe2, CSA extracted, noise bench and `make noise-devices`):

| Figure, e- rms | tt | slow | fast |
|---|---|---|---|
| enc_e from 1 Hz | 200.7 | 190.8 | 220.5 |
| share below 1 kHz | 6.7 % | 7.7 % | 5.7 % |
| ENC above 1 kHz | 193.8 | 183.3 | 214.2 |
| CSA | 111.3 | 97.4 | 137.7 |
| pzc and differentiator network | 90.6 | 87.0 | 94.7 |
| shaper amplifiers | 103.4 | 103.1 | 106.1 |
| shaper resistors and output filter | 79.0 | 76.0 | 82.2 |
| bias and references | 53.5 | 55.0 | 53.3 |
| injection | 1.4 | 0.6 | 3.7 |

The largest devices at fast are now M_F (85 e-), the two halves of M1 (57 and 47 e-), R_0, and
each input device of the differentiator and bt1 amplifiers.

**One reference.** REFS and REF2 were filtered apart, so the core and replica noise on each
reached SLOW_OUT by its own path with a gain near one. The new slow_reference cell filters
VIN_REF into REFS through 4 MOhm and 49 pF (790 Hz), with a POR transmission gate across the
resistor so that REFS follows VIN_REF during start-up. bt2's reference is a divider from VIN_REF
(RA 1.27 MOhm, RB 4.68 MOhm) tied to REFS by 99 pF, so above about 1.6 kHz it carries the
noise of REFS, which then reaches SLOW_OUT with a gain of one. Below the corners VIN_REF reaches
SLOW_OUT with the ratio of the baseline to VIN_REF, about 0.5. The divider's kT/C counts with
the gain 1 + G2 and the filter's with a gain near one, about 20 and 11 e-. The divider keeps
SLOW_OUT at 0.29 V below VIN_REF at tt, as before. It needs no switch of its own, because 99 pF
on 1 MOhm settles in about 0.5 ms, and REF2 starts at REFS. The divider cannot hang on REFS,
because its current through 4 MOhm would move the differentiator's virtual ground off IN.

**Gain forward.** Every source after the differentiator counts at the input divided by the gain
ahead of it. The differentiator now gives 3.5 mV/fC (from 3.0), bt1 3.6 (from 3.2) and bt2
1.341 (from 1.76), and both bridged-T sections run at half their resistor level with twice their
capacitance. At 70 fC the differentiator output rises by about 240 mV and bt1 falls by about
310 mV at the fast corner, where it rests near 0.52 V.

**Input pairs.** Twice the current in the differentiator and bt1 amplifiers made their noise
worse (126.7 e- against 117.7 e- for the group, in a study run at fast), because the folding
sources' noise grew with the current while the pair's g_m did not. Twice the width at the same
current (320/1 um) took the group from 117.7 to 103.1 e-, mostly through the pair's flicker
noise. 480/1 and 640/1 um gave 99.1 and 98.2 e-, too little for the gate area and leakage. The
pair's g_m rose by only 10 %, but its gate capacitance doubled on each virtual ground, and the
Miller capacitor went from 1.30 to 1.73 pF to keep the loops' margins (1.44 pF, scaled with g_m
alone, left loop_shaper2 at 65.1 degrees at fast).

**Bias core.** MN1, MN2, MP1 and MP2 and every mirror on their gates (L = 2 um for nMOS and 4 um
for pMOS, at the same W/L) have four times their area. The VREF2 leg went with the old bt2
reference. With both changes power at tt fell from 2.539 to 2.453 mW. The VCNR diode was a single 0.15/0.15 um device and is now four
stacked 4-finger stages, which also brought the replicas' drains within 5 mV of M1's drain
(12 mV before). IN less VIN_REF is 2.1, 1.1 and 1.1 mV at tt, slow and fast.

**Where the plan's levers did not apply.** A longer csa_filter resistor (5 MOhm instead of
517 kOhm) removed RF1 and RF2 from the split, but the splitter's gate leakage then dropped 41 mV
across it at the fast corner, and IN fell 19 mV below VIN_REF. csa_filter stays as it was.

## Fast shaper

**The folded-cascode bias left no output swing.** The first pMOS cascode gate diode (0.5/2 um) put
VCP at 0.09 V, so the folding sources had 0.47 V across them. A 1.5/1 um diode brings the folding
nodes to 0.18 to 0.22 V below VDD.

**fast_amp had 47 degrees of phase margin without its load.** The crossing at 500 MHz sat close to
the folding and mirror poles. 0.15 pF at the output gives 70 to 75 degrees unloaded, and 0.3 pF
would have added about 2 ns of peaking time for nothing.

**rppd lengths from the sheet resistance alone came out 2% low.** The lengths are computed with
about 258 Ohm/sq and 70 Ohm for the two heads.

**The fast peaking time was 40.6 ns at the slow corner.** The CR-RC time constant of 27 ns put
the slow corner 0.6 ns over the stretch row's 40 ns. R1 and Rf now give 26 ns, which moves the
fast path to 32.5, 39.1 and 26.5 ns at tt, slow and fast (`signoff sim signoff/pudex.toml fast
--corner tt,slow,fast`) with no change of current. The fast loop keeps 83.7 degrees of phase
margin at the slow corner.

**The fast path slowed to 41.5 ns at the slow corner when VIN_REF was filtered.** After the
shaper amplifier change and the REFS filter (Slow shaper above), the fast bench gave 33.9, 41.5
and 28.1 ns at tt, slow and fast. A copy with the differentiator and bt1 amplifiers back on
VIN_REF itself, the new input pairs kept, gave 38.0 ns at slow. The fast amplifier takes VIN_REF
as its reference, so this points to the slow amplifiers' input pairs coupling the pulse into
VIN_REF and shortening the fast pulse, which REFS now blocks; the coupling itself was not
measured. R1 and Rf now give tau = 23 ns, which moves the fast path to 31.1, 38.1 and 25.8 ns at
tt, slow and fast (fast bench, one corner a run), with 84.6 degrees of phase margin at slow and
no change of current.

**The peaking time leaves its window at four crossings.** `make crossings` (commit bb76c86) gives
486.7 ns at ss, 1.08 V, 85 C with wcs passives and 317.5 ns at ff, 1.32 V, -20 C with bcs,
among others. The shaper's rppd and cap_cmim spread moves it by about 19%, and 85 C adds 7 to 10
ns against -20 C; the sign-off corners pair the two so that they partly cancel. No fix yet: the
channel is untrimmed, and the case stands in the pending list.

**The fast path ran too fast behind R_S.** Keeping C_PZC off CSA_OUT sped the CSA up, and
fast_peaking_time fell to 22.3 ns at the fast corner against 22 ns. The fast shaper's tau went
from 23 to 25.3 ns, which gives 29.6, 35.7 and 24.4 ns at tt, slow and fast.

**CSA_OUT settles in two steps behind R_S.** Above 1/(2 pi R_S C_PZC), about 5 MHz, the CSA
drives 2 kOhm with a loop gain near g_m1 R_S beta, about 4. CSA_OUT reaches about 85 % of its
step in 3 ns and the rest with the R_S C_PZC time constant (98 % after 100 ns at tt). The fast
peak at 40 fC fell from 48.5 to 45.8 mV at tt. pm_csa fell from 84.0 to 68.4 degrees at slow,
and the main loop now crosses at 320 MHz at tt, above the n booster's 260 MHz, while the booster
rows kept their figures.


## Injection

The test charge comes from eight inject_unit cells, one for each bit of the pattern. Each unit
holds a 100 fF cap_cmim whose top plate sits on VPARK in normal operation and on IN for the whole
of a pattern, while its bottom plate steps once from VINJL to VINJH at its own pattern cycle. No top
plate moves between injections, so the VPARK level and the top-plate switch charge stay out of
every injection. POR counts as PARK inside each unit, so the top plates are parked from power-up
whatever the PARK pin does.

| Pin | Normal operation | Pattern |
|---|---|---|
| PARK | high | low from the lead-in to the end of the tail |
| INJ0 to INJ7 | low | INJk rises at pattern cycle k if bit k is set and is held |
| VINJH, VINJL | any level from 0.1 V to VDD - 0.2 V | VINJH - VINJL = Q / 100 fF |

**An nMOS-only top-plate switch is off at the slow corner.** At ss, -20 C and 1.08 V with IN at
0.70 V it measured 640 MOhm because of body effect. Both top-plate switches are transmission gates
whose pMOS well sits on VPARK, so no VDD well touches IN.

**Equal switch gates left a charge error.** Equal 0.3 um gates injected -0.03 to -0.07 fC, with
the nMOS dominating. A 0.37 um pMOS balances the switch charge within 0.015 fC at all three
corners.

**A single capacitor parked between injections missed the test charge.** With one unit, the second
injection of 1100 at 10 fC read 3.6 % low at tt and up to 12.7 % low over 10 mismatch samples
(testmode bench, first-landing schematic), because the reconnected top plate carried the difference
between the replica VPARK and IN. A replica cannot hold that difference under the 1 mV that 1 % at
10 fC needs. With eight units and the top plates on IN for the whole pattern, the testmode bench,
then driving PARK and INJ0 to INJ7 from PWL sources, gave a worst error of 0.50 % (at slow) over
the three corners and 0.36 % over 10 samples at tt (CI run of commit abb511e, CSA extracted).

**Forcing park with one gate in front of the units broke the power-up transient.** The first
inject drove the PARK inputs of all eight units from a NOR of PARK and POR and an inverter. The
channel bench at tt then stopped with "Transient op failed, timestep too small". Runs of that
channel deck outside sign-off showed the failure tied to the IN switches (with their nMOS gate tied
off, the same deck passed) and to unit logic that is not driven straight from the PARK pin. Eight
units fed from the pin passed at all three corners. Each unit now takes POR into its own gates, a
NOR of PARK and POR for the park side and a three-input NOR with the park gate for the IN side, and
the channel deck passes at tt, slow and fast. The power-up transient of the whole channel stays
sensitive to small changes of the unit: in the same trials a delay-based break-before-make, 1 fF
wire loads on the IN switch gates, and 1.8 um series pMOS each made it fail at one corner or more.

**PARK edges coupled into POR.** With the POR pMOS in the middle of each NOR stack, its channel
swung with PARK, and the fall of PARK at the lead-in lifted POR by 143, 194 and 158 mV at tt, slow
and fast (testmode bench), just under the 0.2 V at which the measurements refuse a record. The POR
device now sits at the VDD end of both stacks, where its channel stays at VDD, and the same step
lifts POR by 17 mV at slow.

**The testmode bench's power-up failed at the slow corner with VINJH at 0.4 V.** Every 10 fC
transient stopped in the power-up transient, while the 40 fC ones (VINJH at 0.7 V) ran. The bench
now powers VINJH up at its idle 0.7 V and sets it to VINJL plus the step at 0.3 us, well before the
lead-in, as a tester would program its pin levels after power-up.

**The bottom plate must move after the top plate at a reset.** A reset raises PARK and drops INJ
together. Four inverters of L = 1 um and two drivers hold the bottom plate back, so that it moves
1.70, 1.90 and 1.66 ns after the IN switch opens at tt, slow and fast, and about 1.5 ns after the
park switch closes (one unit with PARK and INJ switched in the same 0.5 ns through 200 Ohm, run
outside sign-off).

**The reference capacitance carried a mismatch draw of its own.** The detector reference uses the
corner's C_INJ, read from a copy of the unit capacitor ramped by 50 mV. In a mismatch sample that
copy drew its own mismatch, which the comparison would have counted against the units. The copy
now has mm_ok=0, so it holds the corner's value (99.96 fF at tt, 109.80 fF at slow, 90.11 fF at
fast) in every sample, and only the units' own draws count as error.

## Test mode with the sequencer

The testmode bench plays each pattern through the real sequencer: rtl/tm_sequencer.sv compiled by
Icarus and run inside ngspice by d_cosim, with the tester pins TM_RST_N, TM_SDI, TM_LOAD and
TM_FIRE through 200 Ohm and 0.5 ns edges, and PARK and INJ0 to INJ7 through bridges of 0.5 ns
edges into the testbed's 200 Ohm (pudex/testmode.py, benches/testmode.sp).

**Icarus runs once per ngspice process.** A second transient after `reset` printed "This VVP
simulation has already run and can not be reused" and the sequencer stayed still, and an `op` or
`ac` ahead of the transient did the same. Each playback, each detector pulse and the C_INJ reading
are now ngspice runs of their own. Every run of a sample has the same netlist and seed, and the
operating points of a sample's runs agree to the last printed digit (0.280456 V at SLOW_OUT in
all three runs compared of tt sample 1, 0.26155 V in sample 2).

**Every clock edge counted twice.** The first pattern 11000000 played as 10000000 with a short
lead-in. An adc_bridge with two thresholds passes a rising clock through the unknown state, and
Verilog counts 0 to x and x to 1 as two rising edges, so each shift and count took two steps.
The bridges now have one threshold at half the supply.

**The operating point had the top plates on IN.** d_cosim holds every output at 0 until Icarus
first runs, which is after the operating point, so PARK read 0 V there, Newton missed the
nodesets and the run fell back to source stepping. The bench takes park inverted from a small
wrapper (benches/testmode_pins.sv) and inverts it back in its bridge, so the operating point has
PARK high, as the reset state and POR give on the chip.

**A playback took 62 s where a detector pulse took 11.** Two causes. ngspice drops trtol from 7
to 1 when a circuit holds XSPICE devices, and a 10 MHz analog clock with 0.5 ns edges cut every
step to about 60 ps. The bench sets `xtrtol=7`, as every other bench runs, and the clock is a
digital oscillator, since the sequencer is the only load of TM_CLK. A run now takes 8 s, and a
corner with its 9 runs 76 s at tt. In the CI run of commit 09f5750 the worst injection error was 0.087,
0.50 and 0.29 % at tt, slow and fast, and 0.40 % over the 10 samples at tt.

**ngspice rejects steps after the sequencer has run ahead.** Around the second injection Icarus
prints "time reversal" when ngspice goes back by a few nanoseconds after a rejected step. The
sequencer keeps its own time, and its inputs are still from 1.4 us on, so the messages are
allowed and every other error fails the run. Each injection edge must still lie within 2 ns of
its clock edge plus the bridge delay, which the bench checks in every record.

**The tail was a cycle short.** The first sequencer loaded its tail counter with TAIL_CYCLES - 1,
so PARK rose 4.9 us after the last pattern cycle, not the 5 us of the plan. The logic bench's
reference model counts the tail from the phase table of the architecture and found 46 failed
checks. The counter now loads TAIL_CYCLES, and PARK rises 90 cycles after the fire edge.

## Model

The model (pudex/model.py) takes its parameters from block simulations that the model bench runs at
each corner, and builds the slow pulse by inverse FFT of the channel's transfer, stage by stage,
with each shaper stage's measured large-signal terms added to its output (doc/records/README.md
lists how each parameter is found).

**Every block analysis at the slow corner fell back to the power-up transient.** The nodesets of
the channel bench do not cover the model's own decks, so each `.ac` and `.noise` there took a
minute. The bench now solves one operating point first and gives its node voltages to every later
analysis as nodesets, and a corner takes about 40 s.

**Samples of the detector current lost charge.** A 1.8 ns trapezoid sampled at the model's 0.5 ns
steps carried a sixth too little or too much charge, depending on where the samples fell. The
model averages the current over each step, so every step carries its exact share.

**The model's nonlinearity was ten times too small.** With a cubic per stage fitted to a 100 us
current ramp drawn from PZ, its INL over 10 to 70 fC was 0.01 to 0.04 %FS at tt, slow and fast,
against 0.178, 0.298 and 0.141 %FS from the linearity bench. To find where the transistors' INL
starts, we ran the linearity pulses (and 100 fC) at each corner with every slow-path node saved,
and passed each node's pulse through the model's linear stages after it. The INL at SLOW_OUT, in
%FS:

| Node passed on | tt | slow | fast |
|---|---|---|---|
| CSA_OUT | 0.005 | 0.059 | 0.035 |
| DIFF | 0.185 | 0.310 | 0.114 |
| BT1 | 0.175 | 0.292 | 0.161 |
| BT2 | 0.178 | 0.298 | 0.141 |
| SLOW_OUT itself | 0.178 | 0.298 | 0.141 |

The differentiator makes nearly all of it, and bt1 adds some at the fast corner. PZ falls by about
90 mV at 70 fC before the differentiator amplifier catches up, and DIFF's peak compresses by 7 to
12 % from 10 to 100 fC. A ramp over 100 us leaves PZ at its virtual ground, so the static fit could not see this.
We scored each try by the model's INL and its 40 fC peak error at tt, slow and fast. Nothing was
fitted to the linearity bench, whose runs served only for the table above and one check.

| Try | Model INL, %FS | Peak error |
|---|---|---|
| static cubics from the ramp | 0.012, 0.042, 0.022 | 0.21, 0.03, 1.13 % |
| 1, DIFF terms from the old transfer deck | 0.126, 0.180, 0.097 | 0.52, 1.11, 1.14 % |
| 2, DIFF terms from one run per charge | 0.175 at tt | 0.26 % at tt |
| 3, terms for DIFF, BT1 and BT2 | 0.176, 0.272, 0.124 | 0.29, 1.66, 0.57 % |

**First try, DIFF's pulse terms from the old transfer deck.** The differentiator's linear output
gets a waveform added, a2 x^2 + a3 x^3 with x = Q/100 fC, fitted at every time step to DIFF in the
transfer deck of that time (10, 40, 70 and 100 fC through the real CSA). This ran on the parameter
records of the earlier model run, outside the bench. The slow corner came out 1.66 times low. That
deck played its four charges in one transient with a return pulse 1 us after each, so every pulse
began on the tail of the one before (up to 2.5 mV at DIFF), and DIFF had no bt1 to drive.

**Second try, one run per charge.** The transfer deck now runs 10, 25, 40, 55, 70 and 100 fC each
from its own operating point, DIFF drives bt1, and the fit goes to the fourth power. The bench gave
0.175 %FS at tt. As a check, terms fitted in the same way to the linearity runs' own DIFF gave
0.095 %FS at fast against 0.141. The cubic that the ramp gives bt1 at fast does not follow what
bt1 does to a 400 ns pulse.

**Third try, kept: terms for every shaper stage.** bt1 and bt2 get the same kind of terms, each
taken from its measured output less the model's linear stage driven by the measured node before
it, and bt2 with the output filter and 1 pF now loads bt1 in the transfer deck. The ramp and its
static cubics are gone, which pays for the longer transfer deck, and a corner takes 38 to 47 s.
The INL is within 15 % of the linearity bench at every corner. The CSA's own cubic now only
shapes the CSA_OUT of the pile-up record, because the differentiator's terms already hold it.

**The model missed the pole of R_S.** Read as C_PZC in parallel with R_PZ, the pole-zero network
lost the 32 ns pole, and the model's peaking time was 379.7 ns against 395.1 ns. The model now
reads R_S from the network's admittance at 100 MHz and takes it off before reading C_PZC and
R_PZ, and gives 396.9 ns.


## Layout of the charge amplifier

The CSA is drawn by layout/csa.tcl from the kit's Magic generators. Every device sits in a guard
ring, in rows. Each drain and source stripe drops on metal2 to a metal3 track of its net below the
row, each gate rises to a track above it, and a metal4 column for each net at the left joins its
tracks. The 10 pF bias filters moved to csa_filter, which stays a schematic. DRC, LVS and the
extracted loop (pm_csa_drawn) are from `signoff run signoff/pudex_csa.toml`.

**A via region of 0.19 um wrote no cut.** Magic insets the cut by 5 nm, so a via region must be
0.2 um (0.62 um for TopVia1). LVS found the wires open until the regions were enlarged.

**Narrow fingers broke Metal1 spacing.** On 0.15 um fingers the contact widens the diffusion, and
with the kit's 0.22 um gate-contact distance the gate metal1 came within 0.145 um of the drain and
source metal (562 errors on the pseudo-resistor replicas). Those devices get their gate contacts
at 0.30 um.

**Long fingers filled half a square millimetre.** The pseudo-resistor replicas (200 and 320
fingers of 0.15/20 um) placed as rows of 20 fingers gave 400 by 400 um. Drawn as arrays of 10
fingers by 20 and 32 rows, with one metal2 wire down each stripe column, the whole CSA is 61,700
um2. An array gate wire runs up between the stripe wires, so only fingers of 1 um or longer are
drawn as arrays. The splitter rows keep a two-finger dummy at each end, and M1 one on each side.

**The stacked reset and splitter nodes were reported unmatched.** A line lost from csa.sch while
the filters were split out removed MPD, and LVS reported PDC and SPL unmatched. The line was
restored, and the schematic was then redrawn with wires, whose netlist equals the old one line
for line.

**An array of 0.15 um channels shorted IN to VSS.** M1A and M1B drawn as arrays of 80 fingers by
two rows failed LVS with IN and VSS shorted, because an array's gate wire runs on metal2 between
stripe wires only 0.53 um apart at L = 0.15 um. M1A and M1B are single rows of 160 fingers.

**The longer M1 row coupled OUT to the p booster's gate.** With M2 after the two 160-finger rows,
the OUT track ran 85 um further beside G6, their coupling rose from 12.8 to 26.5 fF, and through
the p booster this positive feedback moved the extracted open loop's pole pair near 10 kHz into
the right half-plane; loop_csa then found a negative in-band loop gain at tt and slow. That pair
was already in the right half-plane at slow before the change, with Tian's loop gain still
positive. With M2 placed first in the row, G6 to OUT is 7.2 fF and the pair is damped. The
drawn CSA is now 329 by 256 um (84,015 um2).

**The kit caps one MIM device at 5625 um2.** The 82 um units in bias and csa_filter and the 81.6 um
units of the old reference filter are over it (rule MIM.g). Those cells are not drawn yet; every
capacitor added here is at most 74 by 74 um, and the large units must be split before those
cells are drawn.


## Planted faults

**A booster reset switch on the wrong polarity of POR is not a fault the sign-off can see.** Planted
in csa.sch (POR and PORB swapped on the n-booster's reset gate), it moved boost_n_corner to 19.2
MHz at tt on the schematic loop bench but left boost_n_gain at 18.9 dB, inside its row. In the
sign-off every channel bench simulates the extracted CSA, whose netlist comes from the layout, so
a schematic-only slip there would be seen by LVS alone. The circuit fault went to the shaper
amplifier instead (its Miller capacitor returned to VSS, caught by pm_diff at every corner), and
the layout fault is the well of the POR inverter's pMOS tapped to VWELL in layout/csa.tcl,
caught by LVS.

**A layout fault must leave the script able to draw.** M_F's well moved from VWELL to VDD left
VWELL on no device, so layout/csa.tcl stopped on its missing wire and signoff counted the broken
build as no catch. The POR inverter's pMOS with its well on VWELL draws, and LVS reports one pMOS
body moved from VDD to VWELL (`signoff extract signoff/pudex_csa.toml csa` on a patched copy).

**A patch against a drawing breaks when the drawing does.** The Miller-capacitor fault was a patch
of the label-grid shaper_amp.sch, and it no longer applied once the cell was redrawn with wires.
It was remade on the wired schematic, where the capacitor's output end now takes a VSS label in
place of its wire to OUT, which netlists as before (XCC RC VSS).

**The second circuit fault moves a figure of the model.** bt2's C2 typed with a length of
4.987 um instead of 49.87 um leaves a tenth of its 3.74 pF. The slow pulse then peaks at 366, 331
and 401 mV at tt, slow and fast (channel bench, row function), and after 188, 233 and 153 ns
(pulse bench, row peaking_time). The model follows the slip, giving 352 mV and 192 ns at tt (on
patched copies, outside sign-off). The fault is aimed at the channel bench, which takes a fifth of
the pulse bench's time.

**The logic fault plays the pattern LSB first.** The logic bench reports 911 failed checks
(row logic_bench).

