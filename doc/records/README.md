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
| nonlinearity | cubic of each stage's output against its input | CSA_OUT steps of 10 to 100 fC, and a 100 us current ramp drawn from PZ for the three shaper stages |
| noise | white and flicker current at IN, white and flicker voltage on C_T + C_F, densities at PZ and at each amplifier input | `.noise` at SLOW_OUT by device, each block's share referred to its own input |
| supply | each block's own output per volt on VDD | ac from the supply |

The amplifier gain-bandwidth is fitted where each loop behaves as an integrator, and each stage's
transfer uses the full nodal expression with that amplifier, so the finite gain, the amplifier
poles and the wire loads at each virtual ground come in without a separate correction. The pulse
is found by inverse FFT of the transfer over a 131 us record with 0.5 ns steps, stage by stage,
with each stage's static cubic applied to its output.

## Agreement with the transistors

From `signoff sim signoff/pudex.toml model --corner tt,slow,fast` on the working tree of commit
2a3ab77 with the model's files added, extracted CSA. The limit is the specification's 5 %.

| Corner | Transistors, mV | Model, mV | Error | Model t_peak, ns | Model ENC, e- | Model PSR, fC |
|---|---|---|---|---|---|---|
| tt | 202.73 | 202.30 | 0.21 % | 402.3 | 285.0 | 0.28 |
| slow | 183.33 | 183.27 | 0.03 % | 485.7 | 278.3 | 0.27 |
| fast | 220.90 | 223.40 | 1.13 % | 329.7 | 298.5 | 0.35 |

Each corner takes about 40 s on one core. The transistor benches gave 394.9, 475.6 and 323.4 ns of
peaking time and 279.6, 275.8 and 291.2 e- of ENC, so the model runs about 2 % long in peaking time
and within 3 % in ENC.

The model's integral nonlinearity over 10 to 70 fC is 0.01 to 0.04 %FS, against 0.27 to 0.30 %FS
from the linearity bench. The static cubics of the blocks do not hold the mechanism that sets the
transistor figure, so the model's linearity record understates the nonlinearity by about ten
times and must not be read as the channel's.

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
| slow | 266, 278, 490 | 0.27 | 0.07 % | -509 mV |
| fast | 276, 298, 642 | 0.35 | 0.00 % | -127 mV |

The pulses of the pile-up record arrive at a fixed rate, not at random. The slow path itself
hardly shifts, but the charge drains from C_F only through R_F, so CSA_OUT sits lower as the rate
rises (by Q R_F times the rate). Where it falls further than the largest charge step that the CSA's
cubic was fitted to, the row has `within_csa_fit` 0, its figures are extrapolated, and the real
CSA may leave its range. At 50 kHz that is the case at tt and slow.

## Making them again

`make model-records` runs the model bench at the three corners into build/studies/model and
writes these files, each naming the corners and the commit it came from.
