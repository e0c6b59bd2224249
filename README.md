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

RESULTS_TABLE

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
