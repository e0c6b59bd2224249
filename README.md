# PUDEX

PUDEX is a charge-readout channel IP for a 2 pF silicon detector in IHP SG13G2. It runs from one
1.2 V supply (1.08 to 1.32 V, -20 to 85 C) that it shares with the pixel counters and serialisers
of the imaging chip. A charge amplifier with a gain-boosted telescopic core turns the detector
charge into a step. The slow path cancels the amplifier's decay, differentiates the step and shapes
it into a fourth-order complex-pole semi-Gaussian pulse of 394 ns peaking time (5.0 mV/fC). The fast
path shapes the same step into a CR-RC pulse of about 30 ns for timing. A test mode injects known
charges through eight on-chip capacitors, one for each bit of an 8-bit pattern that a small
SystemVerilog sequencer shifts in and plays.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the block diagram, pins, operating
conditions, the electrical table over the corners, the main curves, the test-mode protocol and the
schematics of the leaf cells.

## Results

The figures come from `make test` (through `.ci/run`, 29.7 minutes in all with two simulations at a
time) on a clean clone of commit ff0b62e, which ran `signoff run` on signoff/pudex.toml and
signoff/pudex_csa.toml. Both ended SIGNOFF PASS, and every planted fault was caught. Every
transistor bench simulates the drawn CSA from its C-only extraction (parallel fingers merged, see
`make extract`); bias, pzc, the shaper and fast amplifiers and the injection units are schematics
with estimated wire loads. signoff labels these rows "on the schematic" because the configuration
is of kind models. Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs passives) and fast
(ff, 1.32 V, 85 C, bcs passives). Mismatch rows use 10 fixed-seed samples at tt. SLOW_OUT carries
1 pF except in peaking_time_unloaded. The datasheet has min, typ and max of every row.

| Row | Limit | Worst | At | Margin | Status |
|---|---|---|---|---|---|
| function_typ, slow peak at 40 fC | 180 to 220 mV | 198.8 mV | tt | 18.8 mV | met |
| function, slow peak at 40 fC | 160 to 240 mV | 219.7 mV | fast | 20.3 mV | met |
| inl, 10 to 70 fC | 2 %FS | 0.10 %FS | slow | 1.90 %FS | met |
| enc, 2 pF, from .noise | 400 e- rms | 219.5 e- | fast | 180.5 e- | met |
| enc_stretch | 250 e- rms | 219.5 e- | fast | 30.5 e- | stretch, met |
| peaking_time, from 1% of peak | 320 to 480 ns | 322.0 ns | fast | 2.0 ns | met |
| peaking_time_unloaded, SLOW_OUT unloaded (project row) | 320 to 480 ns | 321.0 ns | fast | 1.0 ns | met |
| undershoot after 40 fC | 2% of peak | 0.57% | slow | 1.43% | met |
| undershoot_mismatch | 2% of peak | 0.59% | tt sample 1 | 1.41% | met |
| psr, 10 mV sine, 0.1 to 5 MHz | 1 fC | 0.39 fC | fast | 0.61 fC | met |
| test_charge, 10 and 40 fC, single, 11000000 and 10100000 through the sequencer | 3% | 0.48% | fast | 2.52% | met |
| test_charge_mismatch | 3% | 0.52% | tt sample 10 | 2.48% | met |
| power at 1.2 V, 27 C | 3 mW | 2.710 mW | tt | 0.29 mW | met |
| fast_peaking_time | 22 to 40 ns | 24.5 ns | fast | 2.5 ns | stretch, met |
| pm_csa | 45 deg | 68.0 deg | slow | 23.0 deg | met |
| pm_csa_drawn (pudex_csa, Magic's extraction as it is) | 45 deg | 68.0 deg | slow | 23.0 deg | met |
| pm_boost_n | 45 deg | 65.0 deg | slow | 20.0 deg | met |
| pm_boost_p | 45 deg | 97.1 deg | slow | 52.1 deg | met |
| pm_diff | 45 deg | 79.7 deg | fast | 34.7 deg | met |
| pm_shaper1 | 45 deg | 75.9 deg | tt | 30.9 deg | met |
| pm_shaper2 | 45 deg | 81.1 deg | fast | 36.1 deg | met |
| pm_fast | 45 deg | 83.7 deg | slow | 38.7 deg | met |
| startup_bias, 10 us supply ramp | 50 us | 36.0 us | slow | 14.0 us | met |
| startup_boosters, 10 us supply ramp | 1000 us | 222.8 us | slow | 777.2 us | met |
| model_agreement, slow peak at 40 fC | 5% | 1.33% | slow | 3.67% | met |
| logic_bench, failed checks | 0 | 0 | | | met |
| logic_reset, unknown outputs | 0 | 0 | | | met |
| flow_violations | 0 | 0 | | | met |
| setup_slack, slow and fast, 5% derate | 0 ns | 67.3 ns | | 67.3 ns | met |
| hold_slack, slow and fast, 5% derate | 0 ns | 0.11 ns | | 0.11 ns | met |
| boost_n_gain (project row) | 15 dB | 28.0 dB | fast | 13.0 dB | met |
| boost_p_gain (project row) | 15 dB | 17.2 dB | fast | 2.2 dB | met |
| boost_n_corner (project row) | 0.5 to 5 kHz | 1587 Hz | slow | 1.1 kHz | met |
| boost_p_corner (project row) | 0.5 to 5 kHz | 711 Hz | slow | 211 Hz | met |
| feedback_resistance (project row) | 24 MOhm | 31.3 MOhm | fast | 7.3 MOhm | met |
| drc, lvs of the drawn CSA (pudex_csa) | clean, matched | | | | met |

The planted faults are the shaper amplifier's Miller capacitor returned to VSS (caught by
pm_diff), bt2's feedback capacitor typed a tenth of its size (caught by function, and the model
follows it), the sequencer playing its pattern LSB first (caught by logic_bench), and the POR
inverter's pMOS well tapped to VWELL in the layout (caught by LVS in pudex_csa).

The crossings of supply, temperature and passive corners that the sign-off corners do not pair
are in `doc/crossings.md`, with overload recovery and start-up from other supply ramps (`make
crossings` of commit 554a0cd for the crossings). At four of them the peaking time leaves its window
by up to 3.4 ns with 1 pF on SLOW_OUT and 4.2 ns unloaded, and no centring of the untrimmed shaper
can leave less than about 3.3 ns. That case, the testmode bench that stops in its operating point
at one crossing, and the locked rows of the two cells not drawn yet stand in `signoff/pending`.

![Slow and fast pulses for 10 to 70 fC at the typical corner](doc/datasheet/pulses.png)

![The drawn CSA, 329 by 256 um, drawn from build/layout/csa.gds by layout/csa_png.py](doc/csa_layout.png)

## Running it

Two commands do everything on a fresh machine of the project's kind (the EDA tools and the
IHP SG13G2 kit under `PDK_ROOT` come with the machine image):

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics, draws and extracts the CSA, and simulates the channel at the typical corner with a 40 fC detector pulse, printing its figures |
| `make test` | the Python tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` checks the tools, installs the Python packages of `requirements.txt` and calls `make
test`.

The project needs these tools of the machine: ngspice with its XSPICE code models and the Icarus
library for d_cosim, xschem, Magic, KLayout, Icarus Verilog (`iverilog`, `vvp`), Yosys, OpenROAD
with OpenROAD-flow-scripts in `FLOW_HOME` (default `/opt/orfs/flow`), and the sign-off command
`signoff`. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of what is
not met or not built yet.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | the CSA's layout from `layout/csa.tcl` into `build/layout/csa.gds` |
| `make extract` | Magic's extraction of the CSA, with its parallel fingers merged (`pudex/merge.py`), which every channel bench simulates |
| `make layout-png` | `doc/csa_layout.png` from the layout |
| `make nodesets` | the operating points at tt, slow and fast as nodesets for the benches (`benches/nodesets/`), to be remade after a change that moves one |
| `make noise-devices CORNER=fast` | the slow-path ENC by device at one corner |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive corners (`doc/crossings.md`) |
| `make overload` | 700 fC followed by 40 fC pulses at 100 us and 1 ms |
| `make model-records` | the model's linearity, ENC against detector capacitance, PSR and pile-up records at tt, slow and fast (`doc/records/`) |
| `make logic` | the sequencer's testbench and reset test in Icarus |
| `make flow` | the sequencer through the kit's OpenROAD flow in `build/flow`, with its slack and violations |
| `make schematic-png` | the pictures of the leaf-cell schematics in `doc/schematics/` |
| `make datasheet SPEC=... RUN=...` | the datasheet's electrical table and curves from a sign-off run |

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells with their symbols: csa, csa_filter, bias, pzc, shaper_amp, fast_amp, inject_unit, inject |
| `layout/` | the CSA's Magic Tcl layout and the script that draws its picture |
| `spice/` | hand-written levels above them: slow_shaper, fast_shaper and the channel top pudex |
| `rtl/` | the test-mode sequencer, synthesisable SystemVerilog |
| `flow/` | the sequencer's OpenROAD flow configuration, constraints and scripts |
| `benches/` | ngspice testbenches, one per bench of the sign-off configuration, and the model's block decks in `benches/model/` |
| `pudex/` | Python measurements of pulse, loop, noise and start-up figures (`python3 -m pudex.post BENCH FOLDER`), the test-mode, logic and flow benches, the channel model (`model.py`), the finger merge, the nodeset writer, and the datasheet's table and plots |
| `studies/` | configurations run outside CI: crossings, overload, noise by device, nodesets |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `doc/` | datasheet, design review, design notes, crossing records, the model's records (`doc/records/`) |
| `tests/` | tests of the Python code, the sequencer's testbenches (`tests/logic/`), test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
