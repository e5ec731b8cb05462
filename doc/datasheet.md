# TUNREF datasheet: chopped 1.25 V bandgap reference, SKY130

TUNREF is a voltage reference IP for the synthesizer and the baseband converters of a 2.4 GHz low-power radio:
1.250 V within ±0.5% from -40 to 125 C after one PTAT trim at 27 C, from a 1.7 to 1.9 V supply, into 10 pF. It
is a Kuijk bandgap (pnp_05v5, 4:36 units, res_high_po ratio resistors) whose amplifier is chopped at 100 kHz, so
that the amplifier's offset leaves the output and one PTAT trim suffices; a ping-pong switched-capacitor notch
inside the loop integrates over whole chopping periods and removes the chopping ripple without an external
capacitor (after *A Single-Trim CMOS Bandgap Reference With an Inaccuracy of ±0.15% From -40 °C to 125 °C*, IEEE
JSSC 2011). A small digital block, `tunref_ctrl` (sky130_fd_sc_hd), holds the trim word and gives a ready flag.

Every figure below names the run that made it. Figures from simulation only: no silicon has been measured.

## Pins

Analog block `tunref` (`spice/tunref.spice`):

| pin | direction | level | what |
|---|---|---|---|
| VDD | supply | 1.7 to 1.9 V | supply; the reference starts from a 10 us ramp |
| VSS | supply | 0 V | ground; also the pnp substrate |
| CLK | input | 0 / VDD, 180 to 220 kHz, 40 to 60% duty | the chopping clock (200 kHz nominal): chopping at half its rate, one notch window per chopping period. Must run (see Limits) |
| T0..T5 | input | 0 / VDD | trim code, unsigned, VREF rising with the code; 32 is the centre. From `tunref_ctrl` |
| VREF | output | 1.250 V | the reference, for 10 pF, and once started a DC load within the range below |
| HOLD | output | 0 / VDD | high while CLK is missing and the loop is held (see Limits); to `tunref_ctrl`'s `losc` |

Digital block `tunref_ctrl` (`rtl/tunref_ctrl.sv`, sky130_fd_sc_hd; TUNREF's PH1 and NT are taken from the
clock generator and the bias cell):

| pin | direction | what |
|---|---|---|
| clk | input | CLK, the same 200 kHz clock as TUNREF's |
| rst_n | input | asynchronous reset, active low: T = 32, READY low, any word not yet loaded dropped |
| nt | input | NT from the bias cell (high during start-up) |
| losc | input | HOLD from TUNREF, the missing-clock hold's flag |
| ph1 | input | PH1 from the clock generator (the chop state) |
| sck, csn, sdi | input | serial port: SPI mode 0, write only |
| t[5:0] | output | to T5..T0 of TUNREF |
| ready | output | high once the reference has started and chopped cleanly for 8 periods |

Serial frame: CSN low, then 8 bits on SDI, MSB first, sampled on SCK rising edges; bits 7:6 = `10` (write the
trim word; any other value drops the frame), bits 5:0 = the code. The frame is taken at its 8th SCK rising edge;
a shorter frame is dropped, bits after the 8th are ignored, a frame while RSTN is low is dropped. SCK up to 1 MHz;
SDI set up and held 100 ns about SCK's rising edge; CSN falls 250 ns before the first SCK rise and rises 250 ns
after the last; two frames' 8th edges at least 20 us (4 CLK periods) apart.

Window rule: a written word loads into T[5:0] at the first notch edge (a CLK falling edge with PH1 high) after the
CLK side has taken it, at most 25 us after the frame's 8th SCK edge, also while NT is high; T never changes inside
a notch window, and nothing loads while LOSC is high or for two CLK falling edges after it falls.

Ready rule: READY rises 8 clean chopping periods (85 to 95 us at 200 kHz) after RSTN, NT and LOSC are all
released, a clean period being one in which PH1 was seen low and then high; it falls at once, with no clock, when
RSTN falls, NT rises or LOSC rises. (Logic bench, `rtl/tunref_ctrl_tb.sv`: READY rose 90.7 us after NT fell and
95.0 us after LOSC fell.) The flow's slack and DRC figures are rows of the table below.

## Operation

At power-up the bias cell's start-up kicks VG until VREF is near its value and holds NT high meanwhile: NT closes
every notch switch, so the loop is continuous during start-up while the chopper keeps running. NT falls with
hysteresis some periods after VREF nears its final value, and the notch resumes on a notch edge with a whole
window. Each chopping period, one sampling capacitor integrates the OTA's chopped output current over the whole
period, both chopper edges inside, while the other is joined to the hold capacitor that drives the output
follower's gate; so the chopping ripple and the offset cancel within each window.

## Trim procedure (at 27 C, once)

The trim search is product code (`tunref/trim.py`); on a tester it runs as follows, VREF being averaged over whole
chopping periods (two successive one-period windows agreeing within 0.1 mV):

1. Write code 16, read VREF; write code 48, read VREF. The slope must lie within 1.2 mV/code ±30%, else the part
   is rejected.
2. Interpolate the line through the two readings to the target **1.250 V + 2.68 mV** and round to a code. The
   2.68 mV is VREF(27 C) above the centre of the bow of VREF(T) (`bow` bench, design review R9), so that the
   trimmed curve is centred on 1.250 V over -40 to 125 C.
3. Read the chosen code and its neighbour towards the error; keep the one nearer the target. A code outside 0..63
   rejects the part (never clamped).

Write each code through `tunref_ctrl`'s serial port; it loads at the next notch edge, never inside a window.

## Electrical characteristics

<!-- electrical-table: begin -->
Written by `make datasheet` (tunref/datasheet.py) from the clean-clone .ci/run of commit ea9a73f: its `spec/values.csv`,
and for a row over mismatch samples its bench's figures at the nominal corners from the same run's logs.
Typ is the tt corner; Min and Max run over the three corners (tt 1.8 V 27 C, ss_cold 1.7 V -40 C, ff_hot
1.9 V 125 C) and the mismatch samples at tt. In every analog row five of the eight cells are schematics
(the core, the OTA and the input chopper drawn and extracted); "part schematic" marks the rows that
signoff reports so (the trim and model benches include those five from spice/ too). A stretch row gates
nothing.

| parameter | conditions | min | typ | max | unit | limit | status |
|---|---|---|---|---|---|---|---|
| trimmed inaccuracy | tt, ss_cold, ff_hot; 20 samples at tt | 0.2054 | 0.2444 | 0.3071 | % | at most 0.5 | met |
| residual OTA input offset with chopping on, magnitude of its average over whole chopping periods | 30 samples at tt; part schematic | 1.307 | - | 40.72 | uV | at most 60 | met |
| chopping ripple at VREF into 10 pF, peak to peak over whole chopping periods in steady state | tt, ss_cold, ff_hot; part schematic | 0.014 | 0.014 | 0.0417 | mV | at most 0.5 | met |
| \|Vref(1.9 V) - Vref(1.7 V)\|, each averaged over whole chopping periods | tt, ss_cold, ff_hot; part schematic | 0.0386 | 0.0445 | 0.1237 | mV | at most 1 | met |
| time from the start of a 10 us supply ramp until VREF stays within 0.5% of its final value | tt, ss_cold, ff_hot; 10 pF, no DC load; part schematic | 40.14 | 60.15 | 100.4 | us | at most 200 | met |
| loop phase margin from .ac, the lower of the two frozen chopper states, notch switches held closed | tt, ss_cold, ff_hot; part schematic | 88.43 | 88.64 | 88.87 | deg | at least 55 | met |
| overshoot of VREF's period averages after a step at the OTA input, chopping and notch running | tt, ss_cold, ff_hot; part schematic | 0 | 0.008 | 0.161 | % | at most 10 | met |
| supply current averaged over whole chopping periods, clock generator included | tt; part schematic | 32.08 | 32.08 | 32.08 | uA | at most 60 | met |
| largest \|Vref_model(T) - Vref_transistors(T)\| on trimmed Vref from -40 to 125 C | tt | 0.13 | 0.13 | 0.13 | mV | at most 1 | met |
| output noise at 1 kHz, an estimate | tt, ss_cold, ff_hot; part schematic | 1.325 | 1.325 | 1.539 | uV/rtHz | at most 1 | missed (stretch) |
| trimmed box-method drift, (max - min) / (1.25 V x 165 C), -40 to 125 C | tt, ss_cold, ff_hot | 24.79 | 26.27 | 27.86 | ppm/C | at most 20 | missed (stretch) |
| residual of a 10 mV (3-sigma) offset inside the choppers, \|mean(SA - SB)\| over whole chopping periods | tt, ss_cold, ff_hot; part schematic | 8.348 | 15.66 | 22.44 | uV | at most 60 | met |
| start-up time as the startup row, with +-10 mV (3-sigma) inside the choppers | tt, ss_cold, ff_hot; part schematic | 60.2 | 60.2 | 175.2 | us | at most 200 | met |
| largest \|VREF - VREF before the stop\| / VREF while CLK stops for 60 us and returns, +-10 mV inside the choppers | tt, ss_cold, ff_hot; part schematic | 0.353 | 0.3959 | 0.5172 | % | at most 1 | met |
| largest \|VREF - its final value\| / VREF from 100 us after CLK returns, +-10 mV inside the choppers | tt, ss_cold, ff_hot; part schematic | 0.0004 | 0.0008 | 0.0019 | % | at most 0.5 | met |
| delay from CLK's last edge to HOLD's rise, the lower of CLK stopped LOW and stopped HIGH, the clock generator loaded by the chopper, the OTA and the notch | tt, ss_cold, ff_hot; part schematic | 5.332 | 5.688 | 6.163 | us | at least 4.34 | met |
| HOLD rises while CLK runs at 180 and 220 kHz with 40% and 60% duty, and HOLD still high 13 us after CLK returns | tt, ss_cold, ff_hot; part schematic | 0 | 0 | 0 | holds | at most 0 | met |
| largest DC load from VREF to ground with VREF within 0.1% of its no-load value, frozen loop, the lower of the two chopper states | tt, ss_cold, ff_hot; part schematic | 3.536 | 5.866 | 9.749 | uA | at least 3 | met |
| failed checks of the control logic's self-checking bench (write in reset, write while NT high, CLK lost and regained, normal write) and its Verilator lint | tt | 0 | 0 | 0 | checks | at most 0 | met |
| worst setup slack of the control logic after routing, over sky130hd's ss 1.60 V -40 C and ff 1.95 V -40 C (CLK constrained at 1 MHz, SCK at 2 MHz) | tt | 98.19 | 98.19 | 98.19 | ns | at least 0 | met |
| worst hold slack of the control logic after routing, over sky130hd's slow and fast corners | tt | 0.133 | 0.133 | 0.133 | ns | at least 0 | met |
| violations in the flow's final detailed-route DRC report | tt | 0 | 0 | 0 | violations | at most 0 | met |
<!-- electrical-table: end -->

## Output drive

The output stage is a pfet source follower from VG with a current source of 13 units from VDD above it: VREF sinks
well (the follower takes any current pushed into it) but sources only what the follower carries at no load, since a
DC load from VREF to ground takes from the same current source (design review R18). The `load` bench finds the
largest such load with VREF within 0.1% of its unloaded value; its figures at each corner are in the table above
(row `load`, at least 3 uA at every corner), and at the limit the follower is off, so beyond it VREF falls fast.
The range is a steady-state figure. A DC load connected from power-up slows start-up, and with 3 uA at ss_cold
start-up fails the start-up row (a case reported against this release, outside the project's benches). A chopped
transient at tt (scratch decks, `benches/load.sp`'s comments) held 5.0 uA within 0.13 mV, and 5.7 uA (97% of the
limit) within 0.22 mV only after a tail of some 50 us.

What a converter's reference input draws: a capacitive (charge-redistribution) DAC draws on average about
C_DAC x VREF x f_s, e.g. 1 pF x 1.25 V x 1 MS/s = 1.25 uA, plus charge spikes at each conversion step that the
10 pF load and the loop must absorb; a resistor-string DAC draws VREF / R_string, e.g. 125 uA for 10 kohm. So
TUNREF drives a small SAR or sigma-delta reference input directly only within the row's bound (a few uA at the
coldest, slowest corner); a larger or faster converter, or a resistor string, needs its own reference buffer.

## Error budget (model)

The model (`tunref/model.py`) computes VREF(T) of the core from its equations (the Vbe of Q1's 4 and Q2's 36
units at their leg currents with the kit's XTI and EG, the resistor ratios and their temperature coefficients,
the trim ladder's tap fractions, R3/R4, finite beta and base resistance, and the chopped loop's residual offset
times 1/beta). Its parameters come from block runs of the `model` bench in the CI run of commit 5c326bf, on the
drawn core extracted, at tt: a pnp unit fitted to N0 1.008, XTI 4.978 and EG 1.1248 eV (the kit's 5 and 1.125),
BF0 15.06, RB 73.2 ohm; R1 19.89 kohm, R2a = R2b 185.61 kohm, R3 9.28 kohm, R4 548.43 kohm at 27 C; the trim
network's tap fractions; the residual offset mean(SA - SB) of the transistors' reading at 27 C, -15.87 uV.

Against the transistors (the whole loop, the product's trim search, VREF averaged over whole chopping periods),
at the transistors' kept code 32 (design review R23), same bench and run:

| T (C) | transistors (V) | model (V) | model - transistors (mV) |
|---|---|---|---|
| -40 | 1.249070 | 1.248950 | -0.120 |
| 0 | 1.251757 | 1.251722 | -0.035 |
| 27 | 1.252302 | 1.252307 | +0.005 |
| 30 | 1.252302 | 1.252313 | +0.011 |
| 60 | 1.251705 | 1.251747 | +0.042 |
| 90 | 1.250047 | 1.250106 | +0.059 |
| 125 | 1.246877 | 1.246926 | +0.049 |

The largest difference, 0.120 mV at -40 C (row `model`, at most 1 mV), is mostly the loop's residual offset
changing with temperature (-15.9 uV at 27 C, -22.9 uV at -40 C, times about 12), which the model holds at its
27 C value. The model's own trim search keeps the same code, 32. The 27 C offset is taken from the same run that
the model is compared with; the other temperatures are independent of it.

The error budget after one trim at 27 C (`python3 -m tunref.model --budget` on the same run's parameter file,
with the `trim` row's 20 mismatch samples and the `offset` row's 30 samples of the same CI run; sigma of the
trimmed error at -40 and 125 C; kit figures from sky130A's `models_bjt.spice`, `models_global.spice`,
`models_resistors.spice` and `parameters_res_nom.spice`):

| error source | kind | kit figure (a unit, or the group) | sigma at -40 C (mV) | sigma at 125 C (mV) |
|---|---|---|---|---|
| pnp Is mismatch, XTI tied to it (Q1, 4 units) | mismatch | mm_is 0.216 % a unit | 0.316 | 0.612 |
| pnp Is mismatch, XTI tied to it (Q2, 36 units) | mismatch | mm_is 0.216 % a unit | 0.096 | 0.186 |
| pnp beta mismatch (Q1, 4 units) | mismatch | mm_bf 2.49 % a unit | 0.101 | 0.121 |
| pnp beta mismatch (Q2, 36 units) | mismatch | mm_bf 2.49 % a unit | 0.035 | 0.041 |
| resistor mismatch, R1 | mismatch | 0.288 % (15 units w 1.41 l 4.545) | 0.015 | 0.050 |
| resistor mismatch, R2A | mismatch | 0.0942 % (140 units w 1.41 l 4.545) | 0.003 | 0.009 |
| resistor mismatch, R2B | mismatch | 0.0942 % (140 units w 1.41 l 4.545) | 0.007 | 0.023 |
| resistor mismatch, R3 | mismatch | 0.421 % (7 units w 1.41 l 4.545) | 0.017 | 0.022 |
| resistor mismatch, R4 | mismatch | 0.0376 % (35 units w 1.41 l 66.83) | 0.002 | 0.002 |
| resistor mismatch, RNET | mismatch | 0.203 % (shunt 8 units \|\| string 236 units) | 0.000 | 0.000 |
| resistor mismatch, the string's tap | mismatch | tap fraction 1.02e+03 ppm | 0.000 | 0.000 |
| saturation-current spread (all units) | spread | sw_rdp 3.75 % | 0.009 | 0.027 |
| resistor spread, poly body (sheet) | spread | 3.5 % | 0.001 | 0.013 |
| resistor spread, heads | spread | 2.5 % | 0.021 | 0.032 |
| residual chopped offset (times 1/beta) | offset | 20.19 uV rms, offset row's samples | 0.052 | 0.073 |
| trim quantisation, uniform over one code | mismatch | step 1.268 mV at 27 C | 0.287 | 0.476 |
| **mismatch and quantisation, root sum of squares** | | | **0.451** | **0.810** |
| **all sources, root sum of squares** | | | **0.455** | **0.814** |
| curvature: nominal trimmed error (systematic, signed) | | | -0.758 | -2.589 |
| **predicted inaccuracy, curvature + 3 sigma (all sources)** | | | 0.403 % | |
| trim row, 20 mismatch samples at -40 C: mean error (signed) / sigma (mV), transistors | | | -0.674 / 0.425 | |
| trim row, 20 mismatch samples at 125 C: mean error (signed) / sigma (mV), transistors | | | | -2.652 / 0.758 |
| trim row, 20 samples: inaccuracy, transistors | | | 0.202 to 0.321 % | |

The pnp units dominate: the kit ties each unit's XTI to its saturation-current mismatch, so the Is mismatch bends
VREF(T) in a way one PTAT trim does not remove (design review R17), above all Q1's, a group of 4 units; then the
trim's quantisation. The model predicts sigma 0.455 / 0.814 mV at -40 / 125 C, the 20 transistor-level samples
give 0.425 / 0.758 mV, and their inaccuracy 0.202 to 0.321% against the model's 3-sigma estimate of 0.403%.

## Noise (estimate)

**An estimate, not a measurement.** The `noise` bench runs `.noise` on the loop with the chopper frozen in each
state and every notch switch closed (a chopped loop has no small-signal operating point), reads the density at
VREF at 1 kHz, takes off the flicker noise of the chopped devices (the OTA and the input chopper, whose 1/f noise
chopping moves to 100 kHz, where the notch removes it), and keeps the higher of the two states: the stretch row
`noise` in the table above (1 uV/rtHz). What remains is the resistors' and the transistors' thermal noise times
the loop's 1/beta of about 11.6, and the flicker noise of the unchopped devices (the follower, the bias cell). The
kit's poly resistors do make thermal noise in ngspice: one unit segment reads sqrt(4kTR) at each corner
(`resnoise` bench, design notes). Neither the folding of wideband noise by the chopper nor the notch's sampling is
in this figure.

In the CI run of commit 5c326bf, at tt: the frozen `.noise` read 1.81 uV/rtHz at 1 kHz in either state, of which
1.24 uV/rtHz is the chopped devices' flicker noise; the estimate is then 1.32 uV/rtHz, of which 0.16 uV/rtHz is
the unchopped devices' flicker noise. Over the corners the estimate is 1.32 to 1.54 uV/rtHz, above the stretch
row's 1 uV/rtHz (missed; the share of each thermal source has not been broken down).

## Curves

Drawn by `make plots` (`doc/plots.py`) from the CI run of commit 5c326bf, at tt; each names its run.

![trimmed VREF(T)](plot_trim_vref.png)
*Trimmed VREF(T) of the nominal run and the 20 mismatch samples: the trim bench's readings at -40, 27, 30 and
125 C at each kept code (lines only join them), against the ±0.5% band.*

![loop gain](plot_loop.png)
*Loop gain and phase in both frozen chopper states, notch switches closed (`loop` bench).*

![start-up](plot_startup.png)
*Start-up from a 10 us supply ramp (`startup` bench).*

![ripple](plot_ripple.png)
*Ripple at VREF over 4 whole chopping periods with 10 mV inside the choppers, 10 pF (`ripple` bench).*

![line](plot_line.png)
*VREF at 1.7 and 1.9 V (`line` bench).*

## Layout

The core (4:36 pnp array, Q1 at the centre in a ring of dummies; interleaved common-centroid ratio resistors),
the OTA (common-centroid input pair, interleaved mirrors, shielded channels) and the input chopper are drawn in
Magic Tcl from the kit's generators (`layout/`), DRC and LVS clean in their own sign-off configurations, and
simulated extracted (wiring capacitance) in every row.

![core](layout_tunref_core.png) ![OTA](layout_tunref_ota.png) ![chopper](layout_tunref_chop.png)

## Limits of this release

- **A missing clock holds the reference.** Feed CLK within 180 to 220 kHz at 40 to 60% duty. If CLK makes no
  edge for longer than the detector's delay (at least 4.34 us, 1.3 times the longest half period of that range,
  at every corner and crossing: row `hold_delay`), the clock generator raises HOLD: the hold capacitor keeps VG
  and VREF, the window that was running is discarded, and the OTA's output is clamped to a buffered copy of VG.
  HOLD falls at the first notch edge after CLK returns (within two CLK periods of CLK's return; which CLK fall
  that is depends on the chop state at the stop, so it varies by one CLK period from part to part), so the loop
  restarts on a whole window and never runs unchopped. The `noclk` rows (CLK stopped for 60 us with +-10 mV
  inside the choppers) hold VREF within 1% throughout and within 0.5% from 100 us after CLK returns; their
  figures are in the table above. While CLK is missing the loop does not correct VREF, so a long pause leaves
  VREF to the hold capacitor's leakage (not simulated beyond 60 us). Wire HOLD to `tunref_ctrl`'s `losc`, so that
  READY falls during a hold. During the supply ramp HOLD may pulse for about 0.1 us before NT is up (seen at ss,
  -40 C, 1.7 V, res and cap low in scratch runs of the `noclk` and `ripple` benches, design notes, "The hold and
  start-up states as charge"); READY is low then.
- **Drawn cells.** The core, the OTA and the input chopper are drawn and extracted; the trim cell, the notch, the
  follower, the clock generator and the bias cell are simulated as schematics (the table says "part schematic").
- **The control logic** is synthesised, placed and routed by ORFS (router DRC only); it is not simulated at gate
  level, and no KLayout or Magic DRC or LVS runs on its GDS.
- The figures are from simulation at three corners and 20 or 30 mismatch samples at tt; what is not met is listed
  with its reason in `signoff/pending`.
