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
At 70 fC and tt on commit 09f5750, for example, DIFF peaked at 188 mV, and its terms held the
edge back by up to 49 mV at 10 ns and took about 1 % off the area of the pulse.

## Agreement with the transistors

From the model bench in the CI run of commit ff0b62e, extracted CSA. The limit is the
specification's 5 %.

| Corner | Transistors, mV | Model, mV | Error | Model t_peak, ns | Model ENC, e- | Model PSR, fC |
|---|---|---|---|---|---|---|
| tt | 198.78 | 197.79 | 0.50 % | 397.6 | 198.1 | 0.31 |
| slow | 180.70 | 178.30 | 1.33 % | 481.6 | 188.5 | 0.30 |
| fast | 219.72 | 220.02 | 0.13 % | 325.0 | 217.6 | 0.39 |

Each corner took 37 to 38 s there. The pulse and noise benches of the same run gave 393.8, 475.0
and 322.0 ns of peaking time and 199.6, 189.7 and 219.5 e- of ENC at tt, slow and fast, so the
model runs about 1 % long in peaking time and within 1 % in ENC.

The model's integral nonlinearity over 10 to 70 fC against the linearity bench of the same run:

| Corner | Linearity bench, %FS | Model, %FS | Bench over model |
|---|---|---|---|
| tt | 0.077 | 0.017 | 4.6 |
| slow | 0.101 | 0.106 | 0.95 |
| fast | 0.045 | 0.056 | 0.81 |

Both stay under 0.11 %FS. The model follows the bench within 20 % at slow and fast and gives a
quarter of its figure at tt. On commit 09f5750, where the INL was two to three times larger,
nearly all of it came from the differentiator: the CSA's edge pulled PZ down by 12 to 14 mV per
10 fC (about 90 mV at 70 fC) before the differentiator amplifier answered, which is beyond the
linear range of its input pair. DIFF's edge was then delayed, and its peak fell by 7 to 12 % from
10 to 100 fC over the corners. We took this for slewing of the differentiator amplifier, though
nothing inside the amplifier was measured. A slow ramp through the stages shows none of this,
which is why static cubics gave ten times too little.

## Records

| File | Contents |
|---|---|
| `model_linearity.csv` | peaks from 1 to 100 fC, and their deviation from the line fitted over 10 to 70 fC |
| `model_enc_detector.csv` | ENC for detector capacitances of 1 to 10 pF |
| `model_psr.csv` | input-referred charge of a 10 mV supply sine from 10 kHz to 10 MHz |
| `model_pile_up.csv` | steady state of 40 fC pulses at fixed rates of 1 kHz to 1 MHz |

| Corner | ENC at 1, 2, 10 pF, e- | Worst PSR, 10 kHz to 10 MHz, fC | Peak shift at 10 kHz | CSA_OUT lowest at 50 kHz |
|---|---|---|---|---|
| tt | 185, 198, 387 | 0.31 | 0.00 % | -192 mV |
| slow | 176, 188, 366 | 0.30 | 0.00 % | -414 mV |
| fast | 202, 218, 433 | 0.39 | 0.00 % | -117 mV |

The table and the files come from `make model-records` of commit ff0b62e.

The pulses of the pile-up record arrive at a fixed rate, not at random. The slow path itself
hardly shifts, but the charge drains from C_F only through R_F, so CSA_OUT sits lower as the rate
rises (by Q R_F times the rate). Where it falls further than the largest charge step that the CSA's
cubic was fitted to, the row has `within_csa_fit` 0, its figures are extrapolated, and the real
CSA may leave its range. That is the case from 20 kHz at slow, 100 kHz at tt and 200 kHz at fast. Note that the large-signal
terms were measured from rest, so the peak shift does not include any change of the CSA's or the
differentiator's gain with the lower CSA_OUT level.

## Making them again

`make model-records` runs the model bench at the three corners into build/studies/model and
writes these files, each naming the corners and the commit it came from.
