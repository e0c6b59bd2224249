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
      | bias |--> bias currents, VIN_REF, VPARK, VFB, VWELL, POR
      +------+
```

| Block | Contents |
|---|---|
| csa | nMOS input M1 (about 1 mA, two stacked 160/0.15 um devices), nMOS and pMOS cascodes each regulated by a QFG booster, cascoded current splitter, C_F = 500 fF, pMOS feedback M_F (R_F 31 to 191 MOhm over the corners) |
| pzc | 32 copies of C_F and of M_F, gates on VFB, which cancel the CSA's decay, behind a 2 kOhm series resistor that keeps their 16 pF off CSA_OUT |
| slow_shaper | differentiator (R_0 C_0) and two bridged-T sections, each around a folded-cascode shaper_amp, then an RC output filter (1.33 kOhm, 30 pF); tau_n = 226.9 ns |
| slow_reference | REFS, VIN_REF filtered at 790 Hz for every slow stage, and bt2's reference a fixed fraction of VIN_REF tied to REFS by 99 pF, so that the three stages share one reference's noise |
| fast_shaper | CR-RC of tau = 25.3 ns around fast_amp, fed from CSA_OUT |
| bias | constant-gm reference with start-up, cascoded mirrors, replica legs for VIN_REF, VPARK, VFB and VWELL, and the power-on pulse POR |
| inject | eight inject_unit cells, each a 100 fF cap_cmim with its top-plate switch (IN or VPARK) and bottom-plate switch (VINJL or VINJH) |
| tm_sequencer | synthesisable SystemVerilog: shifts the pattern in, plays it and parks the units |

The schematics of the leaf cells are at the end of this sheet.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, 0 V | shared with the counters and serialisers |
| IN | input | rests at V_GS of M1, 0.45 to 0.70 V | detector electrode; charge flowing into IN gives positive pulses |
| SLOW_OUT | output | rest 0.21 to 0.35 V, 5.0 mV/fC | semi-Gaussian pulse, load 0 to 1 pF |
| FAST_OUT | output | rest at VIN_REF, about 1.15 mV/fC | CR-RC pulse, load up to 0.2 pF |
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
| SLOW_OUT load | 0 | | 1 | pF |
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
| Parameter | Conditions | Min | Typ | Max | Limit | Unit | From |
|---|---|---|---|---|---|---|---|
| Slow-path peak, 40 fC detector pulse, typical | tt | 199 | 199 | 199 | at least 180, at most 220 | mV | extracted CSA |
| Slow-path peak, 40 fC detector pulse | tt, slow, fast | 181 | 199 | 220 | at least 160, at most 240 | mV | extracted CSA |
| Slow-path integral nonlinearity, 10 to 70 fC | tt, slow, fast | 0.0452 | 0.0771 | 0.101 | at most 2 | %FS | extracted CSA |
| Slow-path ENC, 2 pF detector, from .noise | tt, slow, fast | 190 | 200 | 219 | at most 400 | e- rms | extracted CSA |
| Slow-path peaking time from 1% of peak | tt, slow, fast | 322 | 394 | 475 | at least 320, at most 480 | ns | extracted CSA |
| Undershoot after a 40 fC pulse | tt, slow, fast | 0.518 | 0.541 | 0.573 | at most 2 | % of peak | extracted CSA |
| Undershoot after a 40 fC pulse, mismatch samples | 10 mismatch samples at tt | 0.506 |  | 0.588 | at most 2 | % of peak | extracted CSA |
| 10 mV peak supply sine, 100 kHz to 5 MHz, referred to the input | tt, slow, fast | 0.308 | 0.318 | 0.391 | at most 1 | fC | extracted CSA |
| Injection peak against a detector pulse of equal nominal charge | tt, slow, fast | 0.322 | 0.322 | 0.479 | at most 3 | % | extracted CSA |
| Injection peak against a detector pulse of equal nominal charge, mismatch samples | 10 mismatch samples at tt | 0.186 |  | 0.518 | at most 3 | % | extracted CSA |
| Channel power at 1.2 V, 27 C | tt | 2.71 | 2.71 | 2.71 | at most 3 | mW | extracted CSA |
| Slow-path ENC, stretch | tt, slow, fast | 190 | 200 | 219 | at most 250 | e- rms | extracted CSA |
| Fast-path peaking time, stretch | tt, slow, fast | 24.5 | 29.7 | 35.8 | at least 22, at most 40 | ns | extracted CSA |
| Charge amplifier loop phase margin | tt, slow, fast | 68.0 | 74.0 | 80.1 | at least 45 | deg | extracted CSA |
| nMOS cascode booster loop phase margin | tt, slow, fast | 65.0 | 67.6 | 71.3 | at least 45 | deg | extracted CSA |
| pMOS cascode booster loop phase margin | tt, slow, fast | 97.1 | 97.2 | 97.3 | at least 45 | deg | extracted CSA |
| Differentiator amplifier loop phase margin | tt, slow, fast | 79.7 | 80.5 | 85.5 | at least 45 | deg | extracted CSA |
| First bridged-T section loop phase margin | tt, slow, fast | 75.9 | 75.9 | 79.6 | at least 45 | deg | extracted CSA |
| Second bridged-T section loop phase margin | tt, slow, fast | 81.1 | 83.6 | 87.5 | at least 45 | deg | extracted CSA |
| Fast shaper loop phase margin | tt, slow, fast | 83.7 | 84.5 | 86.4 | at least 45 | deg | extracted CSA |
| Bias currents within 5% of final after the supply ramp | tt, slow, fast, 10 us supply ramp from 0 V | 22.7 | 28.2 | 36.0 | at most 50 | us | extracted CSA |
| Charge amplifier inner nodes within 10 mV of final after the supply ramp | tt, slow, fast, 10 us supply ramp from 0 V | 113 | 122 | 223 | at most 1000 | us | extracted CSA |
| Model against transistors, slow-path peak at 40 fC | tt, slow, fast | 0.134 | 0.498 | 1.33 | at most 5 | % | model against the extracted CSA |
| Sequencer bench against its reference model, failed checks | tt | 0 | 0 | 0 | at most 0 |  | RTL in Icarus |
| Sequencer outputs unknown after reset, Icarus | tt | 0 | 0 | 0 | at most 0 |  | RTL in Icarus |
| Sequencer routed by the kit's flow, DRC and routing violations | tt | 0 | 0 | 0 | at most 0 |  | OpenROAD flow |
| Sequencer worst setup slack, slow and fast corners, 5% derate | tt | 67.3 | 67.3 | 67.3 | at least 0 | ns | OpenROAD flow |
| Sequencer worst hold slack, slow and fast corners, 5% derate | tt | 0.110 | 0.110 | 0.110 | at least 0 | ns | OpenROAD flow |
| nMOS cascode booster, in-band loop gain | tt, slow, fast | 28.0 | 30.1 | 30.5 | at least 15 | dB | extracted CSA |
| pMOS cascode booster, in-band loop gain | tt, slow, fast | 17.2 | 17.3 | 17.3 | at least 15 | dB | extracted CSA |
| nMOS cascode booster, low-frequency corner of the quasi-floating gate | tt, slow, fast | 1587 | 2226 | 2918 | at least 500, at most 5000 | Hz | extracted CSA |
| pMOS cascode booster, low-frequency corner of the quasi-floating gate | tt, slow, fast | 711 | 1119 | 2682 | at least 500, at most 5000 | Hz | extracted CSA |
| R_F of M_F at the operating point, which sets its noise | tt, slow, fast | 31.3 | 74.1 | 191 | at least 24 | MOhm | extracted CSA |
| Slow-path peaking time from 1% of peak, SLOW_OUT unloaded | tt, slow, fast | 321 | 393 | 474 | at least 320, at most 480 | ns | extracted CSA |

Figures from the CI run of commit ff0b62e.
<!-- end of electrical table -->

### Model

The Python model (pudex/model.py) builds the channel's transfer from the parameters that block
simulations give at each corner: C_F, R_F and the loop gain of the CSA, the pole-zero network, every
resistor and capacitor of the shaper measured alone, each amplifier's gain and gain-bandwidth,
each block's noise density and its supply transfer. Its nonlinearity comes from each shaper
stage's measured large-signal pulse response, which the model adds to the stage's linear output.
The model bench runs those simulations, then the whole channel on transistors at 40 fC, and
compares the two slow-path peaks (row model_agreement above).

<!-- model table: written by pudex/datasheet.py, do not edit -->
| Figure | tt | slow | fast | Unit |
|---|---|---|---|---|
| Slow-path peak at 40 fC, transistors | 199 | 181 | 220 | mV |
| Slow-path peak at 40 fC, model | 198 | 178 | 220 | mV |
| Model against transistors | 0.498 | 1.33 | 0.134 | % |
| Slow-path gain | 4.94 | 4.46 | 5.50 | mV/fC |
| Slow-path peaking time from 1% of peak | 398 | 482 | 325 | ns |
| Undershoot after 40 fC | 0.508 | 0.504 | 0.532 | % of peak |
| ENC, 2 pF detector | 198 | 188 | 218 | e- rms |
| Integral nonlinearity, 10 to 70 fC | 0.0167 | 0.106 | 0.0558 | %FS |
| 10 mV supply sine, 100 kHz to 5 MHz, referred to the input | 0.312 | 0.303 | 0.387 | fC |
| Fast-path peaking time | 28.2 | 33.9 | 23.3 | ns |

Figures from the model bench in the CI run of commit ff0b62e; the transistor peak is its run of the whole channel.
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
cool-down covers almost eight tau_F at the slow corner, where R_F is 191 MOhm and tau_F 105 us. Without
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

- The slow-path peaking time holds 320 to 480 ns at the sign-off corners for any SLOW_OUT load
  from 0 to 1 pF. At four crossings of supply, temperature and passive corners it leaves the
  window by up to 3.4 ns with 1 pF (483.4 ns at ss, 1.08 V, 85 C with wcs passives, and 316.7 ns
  at ff, 1.32 V, -20 C with bcs) and by up to 4.2 ns unloaded (315.8 ns at the second), because
  those crossings spread the shaper's time constants by 1.52 times, the window is 1.50 wide, and
  the shaper has no trim (make crossings of commit 554a0cd, doc/crossings.md).
- Charge drains from C_F only through R_F, so at high rates CSA_OUT sits lower by about Q R_F
  times the rate. With 40 fC pulses at 20 kHz the model's pile-up record (commit ff0b62e) has
  CSA_OUT reaching 108 mV below its rest at tt, of which 80 mV is the pulse itself, and 191 mV at
  slow, where R_F is largest. From 20 kHz at slow and past 50 kHz at tt it goes beyond the range
  over which the model's CSA transfer was fitted, so those figures are extrapolated and the real
  CSA may leave its range. Up to 10 kHz the model's slow-path peak moves by less than 0.001 % at
  every corner. Leakage into IN shifts CSA_OUT the same way.
- With a 1 ms supply ramp at the slow corner the CSA's booster nodes are not within 10 mV of their
  operating points 1 ms after the ramp, because POR releases their reset switches before the
  supply is up.

## Circuit

The leaf cells are xschem schematics (xschem/), the channel above them is SPICE (spice/), and the
CSA is drawn by the Magic Tcl script layout/csa.tcl. The pictures are drawn by `make
schematic-png` and `make layout-png`.

![csa](schematics/csa.png)

![bias](schematics/bias.png)

![slow_reference](schematics/slow_reference.png)

![pzc](schematics/pzc.png)

![shaper_amp](schematics/shaper_amp.png)

![fast_amp](schematics/fast_amp.png)

![inject_unit](schematics/inject_unit.png)

![The drawn CSA, 329 by 256 um](csa_layout.png)
