# PUDEX

PUDEX is a charge-readout channel IP for a 2 pF silicon detector in IHP SG13G2. It runs from one
1.2 V supply (1.08 to 1.32 V, -20 to 85 C) that it shares with the pixel counters and serialisers
of the imaging chip. A charge amplifier with a gain-boosted telescopic core turns the detector
charge into a step. The slow path cancels the amplifier's decay, differentiates the step and shapes
it into a fourth-order complex-pole semi-Gaussian pulse of 395 ns peaking time (5.0 mV/fC). The fast
path shapes the same step into a CR-RC pulse of about 30 ns for timing. A test mode injects a known
charge through an on-chip capacitor.

```
 VINJH VINJL INJ PARK
   |     |    |   |
 +---------------------+
 |       inject        |
 +---------------------+
            | top plate, switched
 IN o-------+----------------------------------------------------+
 (2 pF)  |                                                        |
      +-----+  CSA_OUT  +-----+   +------+   +-----+   +-----+
      | csa |---+------>| pzc |-->| diff |-->| bt1 |-->| bt2 |-----o SLOW_OUT
      +-----+   |       +-----+   +------+   +-----+   +-----+
                |       +-------------+
                +------>| fast_shaper |---------------------------o FAST_OUT
                        +-------------+
      +------+
      | bias |--> bias currents, VIN_REF, VREF2, VPARK, VFB, VWELL, POR
      +------+
```

## Results

The figures below come from `signoff sim` runs of every bench at the three corners of the
specification (tt at 1.2 V and 27 C, slow at ss, 1.08 V, -20 C with wcs passives, fast at ff,
1.32 V, 85 C with bcs passives) on the schematic netlists, and their worst values agree with `signoff run` of revision bcbbd7f in
a clean clone. Mismatch rows use 10 fixed-seed samples at tt. Nothing here comes from an extracted
layout or from the model yet.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| function_typ, slow peak at 40 fC | 180 to 220 mV | 201.2 | | | met |
| function, slow peak at 40 fC | 160 to 240 mV | 201.2 | 183.0 | 216.0 | met |
| inl, 10 to 70 fC | 2 %FS, extracted CSA | 0.09 | 0.30 | 0.08 | open: schematic only, CSA not drawn |
| enc | 400 e- rms, extracted CSA | 366 | 344 | 404 | open: schematic only, and over at fast |
| enc_stretch | 250 e- rms | 366 | 344 | 404 | stretch, missed |
| peaking_time, from 1% of peak | 320 to 480 ns | 395.9 | 476.8 | 324.2 | met |
| undershoot after 40 fC | 2% of peak | 0.66 | 0.66 | 0.63 | met |
| undershoot_mismatch | 2% of peak | 0.79 (worst of 10) | | | met |
| psr, 10 mV sine, 0.1 to 5 MHz | 1 fC | 0.23 | 0.27 | 0.24 | met |
| test_charge, 10 and 40 fC, single and 1100 | 3% | 3.61 | 2.19 | 3.26 | missed at tt and fast |
| test_charge_mismatch | 3% | 12.7 (worst of 10) | | | missed |
| power at 1.2 V, 27 C | 3 mW | 2.54 | | | met |
| fast_peaking_time | 22 to 40 ns | 34.0 | 40.8 | 28.1 | stretch, missed at slow |
| pm_csa | 45 deg | 98.2 | 99.3 | 98.9 | met |
| pm_boost_n | 45 deg | 71.1 | 62.4 | 80.5 | met |
| pm_boost_p | 45 deg | 95.6 | 95.3 | 95.8 | met |
| pm_diff | 45 deg | 72.6 | 75.6 | 67.7 | met |
| pm_shaper1 | 45 deg | 74.6 | 78.6 | 70.4 | met |
| pm_shaper2 | 45 deg | 79.2 | 83.3 | 75.6 | met |
| pm_fast | 45 deg | 84.0 | 83.2 | 85.7 | met |
| startup_bias | 50 us | 28.2 | 35.9 | 22.2 | met |
| startup_boosters | 1000 us | 66.0 | 81.2 | 51.7 | met |
| boost_n_gain (project row) | 15 dB | 20.7 | 22.5 | 18.0 | met |
| boost_p_gain (project row) | 15 dB | 18.4 | 18.4 | 18.5 | met |
| boost_n_corner (project row) | 0.5 to 5 kHz | 1522 | 1120 | 4272 | met |
| boost_p_corner (project row) | 0.5 to 5 kHz | 844 | 488 | 4862 | missed at slow |
| model_agreement | 5% | | | | not built |
| logic_bench, logic_reset, flow_violations, setup_slack, hold_slack | 0 | | | | not built |

The specification binds INL and ENC to the extracted amplifier, so the benches print the schematic
figures as `inl_schematic_pct` and `enc_schematic_e` and leave the rows open until the CSA is drawn.
The test-charge misses come from the second injection of the pattern 1100 at 10 fC, which carries
the difference between the replica VPARK and the CSA input level. `signoff/pending` gives the reason
for every open item.

![Slow-path pulses for 10 to 70 fC at the typical corner](doc/slow_pulses_tt.png)


## Running it

Two commands do everything on a fresh machine of the project's kind (the EDA tools and the
IHP SG13G2 kit under `PDK_ROOT` come with the machine image):

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics and simulates the channel at the typical corner with a 40 fC detector pulse, printing its figures |
| `make test` | the measurement module's tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs the Python packages of `requirements.txt` and calls `make test`.

The project needs the sign-off command `signoff`, which is installed on the machine. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`, the list of what is not met or not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: csa, bias, pzc, shaper_amp, fast_amp, inject |
| `spice/` | hand-written levels above them: slow_shaper, fast_shaper and the channel top pudex |
| `benches/` | ngspice testbenches, one per bench of the sign-off configuration |
| `pudex/` | Python measurements of pulse, loop, noise and start-up figures (`python3 -m pudex.post BENCH FOLDER`) |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `doc/` | design review, design notes |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/` |
