# Model records

The Python model of the channel (`pudex/model.py`) takes its parameters from block simulations at
one corner and turns them into the slow pulse, its noise and its supply coupling. The model bench
(`python3 -m pudex.model bench`, bench model of signoff/pudex.toml) runs those simulations, writes
the parameter record `model.json` into its run folder, and compares the model's slow-path peak at
40 fC with a transistor run of the whole channel. The records here are too long for CI and come
from the model alone, read from the parameter records of one model bench run at each corner.

## How the parameters are found

| Block | Parameters | Simulation |
|---|---|---|
| CSA | C_F, R_F, input capacitance C_T (detector included), open-loop A0 and gain-bandwidth | feedback admittance at 10 Hz and 100 kHz, Tian's loop gain broken between FB and IN |
| pole-zero network | C_PZC, R_PZ | its admittance between CSA_OUT and PZ |
| differentiator, bt1, bt2, fast shaper | resistors and capacitors, amplifier A0 and gain-bandwidth, amplifier input capacitance | each kit resistor and capacitor of spice/slow_shaper.spice and spice/fast_shaper.spice alone in ac, Tian's loop gain of each amplifier |
| CSA_OUT | cubic of the step against charge | CSA_OUT 100 ns after detector pulses of 10 to 100 fC |
| large signal of differentiator, bt1, bt2 | waveforms of each stage's output beyond its linear response, in the second to fourth power of the charge | the same pulses (10, 25, 40, 55, 70 and 100 fC, each from its own operating point) through the CSA, pole-zero network and slow shaper |
| noise | white and flicker current at IN, white and flicker voltage on C_T + C_F, densities at PZ and at each amplifier input | `.noise` at SLOW_OUT by device, each block's share referred to its own input |
| supply | each block's own output per volt on VDD | ac from the supply |

The amplifier gain-bandwidth is fitted where each loop behaves as an integrator, and each stage's
transfer uses the full nodal expression with that amplifier, so the finite gain, the amplifier
poles and the wire loads at each virtual ground come in without a separate correction. The pulse
is found by inverse FFT of the transfer over a 131 us record with 0.5 ns steps, stage by stage.

Each shaper stage then adds its large-signal terms to its linear output. For a stage driven by the
node before it, we take the measured output of each pulse, subtract the model's linear stage driven
by the measured input, and fit what is left at every time step as a2 x^2 + a3 x^3 + a4 x^4 (plus a
linear term that is dropped), with x the charge over 100 fC. The differentiator's input is the
detector itself, so its terms also hold the CSA's nonlinearity, and the CSA's own cubic only shapes
the CSA_OUT that the pile-up record reports. The terms cover 20 ns before to 1 us after the pulse.
At 70 fC and tt, for example, DIFF peaks at 188 mV, and its terms hold the edge back by up to 49 mV
at 10 ns and take about 1 % off the area of the pulse.

## Agreement with the transistors

From `signoff sim signoff/pudex.toml model --corner tt,slow,fast -j 1` on the working tree of
commit 15ac4b7 with the model changes that commit 09f5750 holds, extracted CSA. The limit is the
specification's 5 %.

| Corner | Transistors, mV | Model, mV | Error | Model t_peak, ns | Model ENC, e- | Model PSR, fC |
|---|---|---|---|---|---|---|
| tt | 202.70 | 202.11 | 0.29 % | 401.8 | 285.0 | 0.28 |
| slow | 183.30 | 180.25 | 1.66 % | 486.0 | 278.3 | 0.27 |
| fast | 220.87 | 222.12 | 0.57 % | 328.7 | 298.5 | 0.35 |

Each corner takes 38 to 47 s on one core. The pulse and noise benches of the CI run of commit
09f5750 gave 394.2, 474.7 and 322.8 ns of peaking time and 279.7, 275.8 and 291.2 e- of ENC at
tt, slow and fast, so the model runs about 2 % long in peaking time and within 3 % in ENC.

The model's integral nonlinearity over 10 to 70 fC follows the linearity bench (`signoff sim
signoff/pudex.toml linearity --samples 0` at each corner, same working tree) within 15 %:

| Corner | Linearity bench, %FS | Model, %FS | Bench over model |
|---|---|---|---|
| tt | 0.178 | 0.176 | 1.01 |
| slow | 0.298 | 0.272 | 1.10 |
| fast | 0.141 | 0.124 | 1.14 |

Nearly all of it comes from the differentiator. The CSA's edge pulls PZ down by 12 to 14 mV per
10 fC (about 90 mV at 70 fC) before the differentiator amplifier answers, which is beyond the
linear range of its input pair. DIFF's edge is then delayed, and its peak falls by 7 to 12 % from
10 to 100 fC over the corners. We take this for slewing of the differentiator amplifier, though
nothing inside the amplifier was measured. bt1 adds a little at the fast corner. A slow ramp
through the stages shows none of this, which is why the static cubics that the model used before
gave ten times too little.

## Records

| File | Contents |
|---|---|
| `model_linearity.csv` | peaks from 1 to 100 fC, and their deviation from the line fitted over 10 to 70 fC |
| `model_enc_detector.csv` | ENC for detector capacitances of 1 to 10 pF |
| `model_psr.csv` | input-referred charge of a 10 mV supply sine from 10 kHz to 10 MHz |
| `model_pile_up.csv` | steady state of 40 fC pulses at fixed rates of 1 kHz to 1 MHz |

| Corner | ENC at 1, 2, 10 pF, e- | Worst PSR, 10 kHz to 10 MHz, fC | Peak shift at 10 kHz | CSA_OUT lowest at 50 kHz |
|---|---|---|---|---|
| tt | 269, 285, 545 | 0.28 | 0.00 % | -219 mV |
| slow | 266, 278, 490 | 0.27 | 0.00 % | -503 mV |
| fast | 276, 299, 642 | 0.35 | 0.00 % | -127 mV |

The pulses of the pile-up record arrive at a fixed rate, not at random. The slow path itself
hardly shifts, but the charge drains from C_F only through R_F, so CSA_OUT sits lower as the rate
rises (by Q R_F times the rate). Where it falls further than the largest charge step that the CSA's
cubic was fitted to, the row has `within_csa_fit` 0, its figures are extrapolated, and the real
CSA may leave its range. At 50 kHz that is the case at tt and slow. Note that the large-signal
terms were measured from rest, so the peak shift does not include any change of the CSA's or the
differentiator's gain with the lower CSA_OUT level.

## Making them again

`make model-records` runs the model bench at the three corners into build/studies/model and
writes these files, each naming the corners and the commit it came from.
