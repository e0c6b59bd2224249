# PUDEX charge-readout channel

PUDEX is one readout channel for a 2 pF silicon detector, in IHP SG13G2 with sg13_lv transistors,
rppd resistors and cap_cmim capacitors. It runs from a single 1.2 V supply that it shares with the
pixel counters and serialisers of the imaging chip. A charge amplifier (CSA) with a telescopic
core, gain-boosted by quasi-floating-gate amplifiers, turns the detector charge into a step of
2 mV/fC. The slow path cancels the CSA's decay, differentiates the step and shapes it into a
fourth-order complex-pole semi-Gaussian pulse of 395 ns peaking time and 5.0 mV/fC for amplitude
measurement. The fast path shapes the same step into a CR-RC pulse of about 30 ns for timing. A
test mode injects known charges through eight on-chip capacitors, played by a small sequencer
from an 8-bit pattern, so that a production tester can check the gain of every die.

Every figure here says where it comes from: the transistor benches with the drawn CSA from its
extraction ("extracted CSA"), the schematics alone ("schematic"), or the Python model ("model"),
and which run made it.

## Block diagram

```
 TM_CLK TM_RST_N TM_SDI TM_LOAD TM_FIRE              VINJH VINJL
    |      |       |      |       |                    |     |
  +-----------------------------------+  PARK, INJ0..7  +----------------+
  | tm_sequencer (logic)              |---------------->| inject, 8 units|
  +-----------------------------------+                 +----------------+
                 | TM_BUSY                                     | top plates, on IN in test mode
 IN o----------------------------------------------------------+
 (2 pF)  |
      +-----+  CSA_OUT  +-----+   +------+   +-----+   +-----+   +----+
      | csa |---+------>| pzc |-->| diff |-->| bt1 |-->| bt2 |-->| RC |---o SLOW_OUT
      +-----+   |       +-----+   +------+   +-----+   +-----+   +----+
                |       +--------------------+
                +------>| fast_shaper, CR-RC |----------------------------o FAST_OUT
                        +--------------------+
      +------+
      | bias |--> bias currents, VIN_REF, VREF2, VPARK, VFB, VWELL, POR
      +------+
```

| Block | Contents |
|---|---|
| csa | nMOS input M1 (about 1 mA), nMOS and pMOS cascodes each regulated by a QFG booster, cascoded current splitter, C_F = 500 fF, pMOS feedback M_F (R_F 37 to 234 MOhm over the corners) |
| pzc | 16 copies of C_F and of M_F, gates on VFB, which cancel the CSA's decay |
| slow_shaper | differentiator (R_0 C_0) and two bridged-T sections, each around a folded-cascode shaper_amp, then an RC output filter; tau_n = 243.7 ns |
| fast_shaper | CR-RC of tau = 23 ns around fast_amp, fed from CSA_OUT |
| bias | constant-gm reference with start-up, cascoded mirrors, replica legs for VIN_REF, VPARK, VFB, VREF2 and VWELL, and the power-on pulse POR |
| inject | eight inject_unit cells, each a 100 fF cap_cmim with its top-plate switch (IN or VPARK) and bottom-plate switch (VINJL or VINJH) |
| tm_sequencer | synthesisable SystemVerilog: shifts the pattern in, plays it and parks the units |

The schematics of the leaf cells are at the end of this sheet.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, 0 V | shared with the counters and serialisers |
| IN | input | rests at V_GS of M1, 0.45 to 0.70 V | detector electrode; charge flowing into IN gives positive pulses |
| SLOW_OUT | output | rest 0.21 to 0.35 V, 5.0 mV/fC | semi-Gaussian pulse, load up to 1 pF |
| FAST_OUT | output | rest at VIN_REF, about 1.2 mV/fC | CR-RC pulse, load up to 0.2 pF |
| VINJH, VINJL | input | 0.1 V to VDD - 0.2 V | test-mode levels; each injection carries C_INJ (VINJH - VINJL) |
| TM_CLK | input | CMOS | sequencer clock, up to 10 MHz while injecting |
| TM_RST_N | input | CMOS | asynchronous reset, active low |
| TM_SDI | input | CMOS | pattern bits, MSB first |
| TM_LOAD | input | CMOS | high: TM_SDI is shifted in on each rising TM_CLK edge |
| TM_FIRE | input | CMOS | a rising edge, seen on a TM_CLK edge, plays the pattern once |
| TM_BUSY | output | CMOS | high from the playback's first edge to the end of its cool-down |

Inside the IP the sequencer drives PARK and INJ0 to INJ7 of the inject block. In normal operation
PARK is high and INJ0 to INJ7 are low, and POR also holds the top plates on VPARK from power-up
whatever the sequencer does.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| Detector capacitance | | 2 | | pF |
| Detector charge for the linearity figures | 10 | | 70 | fC |
| SLOW_OUT load | | | 1 | pF |
| FAST_OUT load | | | 0.2 | pF |
| VINJL, VINJH | 0.1 | | VDD - 0.2 | V |
| TM_CLK while injecting | | 10 | 10 | MHz |

The corners are tt (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs resistors, capacitors and
bipolars) and fast (ff, 1.32 V, 85 C, bcs). Mismatch rows use 10 fixed-seed samples at tt. The
detector in every bench is 2 pF with a 1.8 ns current pulse of 0.2 ns edges, and every bench
instantiates the real bias block. All figures are untrimmed.

## Electrical characteristics

Min and max are taken over the three corners (or over the samples where a row says so), and typ
is tt. Each row holds the specification's limit at every corner listed. The channel benches
simulate the CSA from its Magic extraction with C-only parasitics; the other blocks are
schematics with estimated wire loads.

<!-- electrical table: written by pudex/datasheet.py, do not edit -->
<!-- end of electrical table -->

### Model

The Python model (pudex/model.py) builds the channel's transfer from the parameters that block
simulations give at each corner: C_F, R_F and the loop gain of the CSA, the pole-zero network, every
resistor and capacitor of the shaper measured alone, each amplifier's gain and gain-bandwidth,
each block's noise density and its supply transfer. Its nonlinearity comes from each shaper
stage's measured large-signal pulse response, which the model adds to the stage's linear output
(most of the channel's INL starts in the differentiator). The model bench runs those simulations,
then the whole channel on transistors at 40 fC, and compares the two slow-path peaks (row
model_agreement above).

<!-- model table: written by pudex/datasheet.py, do not edit -->
<!-- end of model table -->

## Typical curves

![Slow and fast pulses for 10 to 70 fC at tt](datasheet/pulses.png)

![Linearity residuals, transistors and model](datasheet/linearity.png)

![Output noise density at SLOW_OUT at tt](datasheet/noise.png)

![ENC against detector capacitance, model](datasheet/enc.png)

![Supply rejection against frequency, model](datasheet/psr.png)

![Test-mode injections 11000000 and 10100000 against detector pulses of equal charge](datasheet/testmode.png)

The pulses, the linearity residuals of the transistors, the noise density and the test-mode
records come from the tt runs of the sign-off named in each picture. ENC against detector
capacitance, supply rejection against frequency and the model's linearity over 1 to 100 fC come
from the model's records (doc/records/, `make model-records`).

## Test mode

A tester loads an 8-bit pattern, sets VINJH - VINJL for the charge it wants (0.4 V for 40 fC with
C_INJ = 100 fF) and fires. Each set bit injects one charge, one clock cycle apart, so 10000000
gives a single pulse and 11000000 and 10100000 give the pile-up patterns at 100 and 200 ns.

| Step | What the tester does | What the channel does |
|---|---|---|
| reset | TM_RST_N low, at any time | PARK high and INJ0 to INJ7 low at once, TM_BUSY low, pattern cleared |
| load | TM_LOAD high for eight rising TM_CLK edges, TM_SDI carrying bit 7 first | the pattern shifts in; the last eight bits count |
| fire | TM_FIRE rising, with TM_LOAD low | at the first TM_CLK edge that sees it: TM_BUSY rises and PARK falls, which connects all eight top plates to IN |
| lead-in | nothing, 32 cycles | the connection settles (3.2 us at 10 MHz) |
| pattern | nothing, 8 cycles | in cycle k, INJk rises if bit 7 - k is set: one injection of C_INJ (VINJH - VINJL) |
| tail | nothing, 50 cycles | the bottom plates stay up while the pulses are read |
| park | nothing, 1 cycle | PARK rises, then INJ0 to INJ7 fall while the top plates sit on VPARK, so no charge returns to IN |
| cool-down | nothing, 8192 cycles | C_F discharges through R_F; TM_BUSY falls 8283 cycles after the fire edge (828 us at 10 MHz) |

TM_FIRE and TM_LOAD are ignored while TM_BUSY is high, and a TM_FIRE held high plays once. The
cool-down covers seven tau_F at the slow corner, where R_F is 234 MOhm and tau_F 117 us. Without
it a pattern fired again at once would pile the last one's charge onto CSA_OUT. The slow-path peak
of each injection lies within 3% of a detector pulse of the same nominal charge at that corner's
C_INJ (row test_charge above), because no top plate moves between the injections of a pattern.

```
TM_CLK    _|~|_|~|_|~|_|~|_  ...  _|~|_|~|_ ... _|~|_|~|_ ... _|~|_|~|_|~|_ ... _|~|_
TM_LOAD   ___|~~~~~~~~~~~~~~|____________________________________________________________
TM_SDI    ___X b7 X b6 .. b0 X___________________________________________________________
TM_FIRE   _____________________|~~|______________________________________________________
TM_BUSY   _______________________|~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~ ... ~|__
PARK      ~~~~~~~~~~~~~~~~~~~~~~~|_________________________________________|~~~ ... ~~~~~
INJ0      ______________________________________|~~~~~~~~~~~~~~~~~~~~~~~~~~~~|__________
INJ1      __________________________________________|~~~~~~~~~~~~~~~~~~~~~~~~|__________
                                 |<- 32 cycles ->|<- 8 ->|<-- 50 -->|  1 |<- 8192 ->|
                                   lead-in        pattern   tail    park  cool-down
```

The drawing shows the pattern 11000000. TM_CLK edges are rising edges, and every output changes
on one register edge.

## Known limits

- The slow-path peaking time holds 320 to 480 ns at the sign-off corners. At five crossings of
  supply, temperature and passive corners it leaves the window by up to 3.0 ns (483.0 ns at ss,
  1.08 V, 85 C with wcs passives, and 317.0 ns at ff, 1.32 V, -20 C with bcs), because those
  crossings spread the shaper's time constants by 1.52 times, the window is 1.50 wide, and the
  shaper has no trim (doc/crossings.md).
- Charge drains from C_F only through R_F, so at high rates CSA_OUT sits lower by about Q R_F
  times the rate. With 40 fC pulses at 20 kHz the model's pile-up record has CSA_OUT reaching
  118 mV below its rest at tt, of which 80 mV is the pulse itself, and 226 mV at slow, where
  R_F is largest. Past 20 kHz at slow and 50 kHz at tt it goes beyond the range over which the
  model's CSA transfer was fitted, where the real CSA may leave its range. Up to 10 kHz the
  slow-path peak moves by less than 0.15 % at every corner. Leakage into IN shifts CSA_OUT the
  same way.
- The ENC stretch goal of 250 e- is not met; the fast-path stretch window of 22 to 40 ns is.

## Circuit

The leaf cells are xschem schematics (xschem/), the channel above them is SPICE (spice/), and the
CSA is drawn by the Magic Tcl script layout/csa.tcl. The pictures are drawn by `make
schematic-png` and `make layout-png`.

![csa](schematics/csa.png)

![bias](schematics/bias.png)

![pzc](schematics/pzc.png)

![shaper_amp](schematics/shaper_amp.png)

![fast_amp](schematics/fast_amp.png)

![inject_unit](schematics/inject_unit.png)

![The drawn CSA, 242 by 255 um](csa_layout.png)
