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
| CLK | input | 0 / VDD, 200 kHz | the chopping clock: 100 kHz chopping, one notch window per chopping period. Must run (see Limits) |
| T0..T5 | input | 0 / VDD | trim code, unsigned, VREF rising with the code; 32 is the centre. From `tunref_ctrl` |
| VREF | output | 1.250 V | the reference, for 10 pF and a DC load within the range below |

Digital block `tunref_ctrl` (`rtl/tunref_ctrl.sv`, sky130_fd_sc_hd; TUNREF's PH1 and NT are taken from the
clock generator and the bias cell):

| pin | direction | what |
|---|---|---|
| clk | input | CLK, the same 200 kHz clock as TUNREF's |
| rst_n | input | asynchronous reset, active low: T = 32, READY low, any word not yet loaded dropped |
| nt | input | NT from the bias cell (high during start-up) |
| losc | input | the missing-clock detector's flag; the detector is not built in this release (see Limits): tie low |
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
<!-- electrical-table: end -->

## Output drive

The output stage is a pfet source follower from VG with a current source of 13 units from VDD above it: VREF
sinks well (the follower takes any current pushed into it) but sources only what the follower carries at no
load, since a DC load from VREF to ground takes from the same current source (design review R18). The `load`
bench finds the largest such load with VREF within 0.1% of its unloaded value; its figures at each corner are in
the table above (row `load`, at least 3 uA at every corner), and at the limit the follower is off, so beyond it
VREF falls fast. A chopped transient at tt (scratch decks, `benches/load.sp`'s comments) held 5.0 uA within
0.13 mV, and 5.7 uA (97% of the limit) within 0.22 mV only after a tail of some 50 us.

What a converter's reference input draws: a capacitive (charge-redistribution) DAC draws on average about
C_DAC x VREF x f_s, e.g. 1 pF x 1.25 V x 1 MS/s = 1.25 uA, plus charge spikes at each conversion step that the
10 pF load and the loop must absorb; a resistor-string DAC draws VREF / R_string, e.g. 125 uA for 10 kohm. So
TUNREF drives a small SAR or sigma-delta reference input directly only within the row's bound (a few uA at the
coldest, slowest corner); a larger or faster converter, or a resistor string, needs its own reference buffer.

## Error budget (model)

The budget table is written from the CI run's `model` bench (its parameter file) and `trim` logs; until that run, it is empty.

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

## Curves

The curves are drawn by `make plots` from the CI run that they name.

## Layout

The core (4:36 pnp array, Q1 at the centre in a ring of dummies; interleaved common-centroid ratio resistors),
the OTA (common-centroid input pair, interleaved mirrors, shielded channels) and the input chopper are drawn in
Magic Tcl from the kit's generators (`layout/`), DRC and LVS clean in their own sign-off configurations, and
simulated extracted (wiring capacitance) in every row.

![core](layout_tunref_core.png) ![OTA](layout_tunref_ota.png) ![chopper](layout_tunref_chop.png)

## Limits of this release

- **The clock must run.** The missing-clock fallback (a detector and a local oscillator, design review R3, R20)
  is not built. If CLK stops, the chopper stops in one state and the notch does not swap, so the hold capacitor
  keeps VG and VREF where they were; but the window that was running goes on integrating the OTA's offset current,
  and the first notch swap after CLK returns shares it with the hold capacitor. With CLK held low for 10 us and
  +10 mV (3 sigma) inside the choppers, VREF moved 82.2 mV (6.57%) (a scratch run of the corners step, design
  notes, "The missing-clock fallback"); after a longer pause the integrating capacitor sits at a rail and, by
  analysis (not simulated), VREF steps by up to about Cs / (Cs + Ch) = 1/6 of that swing times the follower's gain
  before the loop settles again. `tunref_ctrl` already takes the detector's flag (LOSC) so that its interface
  will not change.
- **Drawn cells.** The core, the OTA and the input chopper are drawn and extracted; the trim cell, the notch, the
  follower, the clock generator and the bias cell are simulated as schematics (the table says "part schematic").
- **The control logic** is synthesised, placed and routed by ORFS (router DRC only); it is not simulated at gate
  level, and no KLayout or Magic DRC or LVS runs on its GDS.
- The figures are from simulation at three corners and 20 or 30 mismatch samples at tt; what is not met is listed
  with its reason in `signoff/pending`.
