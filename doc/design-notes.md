# TUNREF design notes

Each design failure met while building TUNREF, with its cause and its fix. Figures name the bench and corner
that made them (`signoff sim signoff/tunref.toml BENCH --corner C`, schematic, unless said otherwise).

## Cells

**Trim tree leakage raised VREF at 125 C.** A tree of nfet-only switches (W = 4 um) leaked 11 nA at 125 C out
of the tap string and raised VREF by 5.8 mV. Cause: every tree node hangs on a tap through an on gate, so the
n+ junction leakage of all tree devices is drawn from the Q2 leg, where 1 nA moves VREF by 0.3 to 0.6 mV. Fix:
each gate pairs a small nfet with a pfet of 9 times its width; the pfet's p+ junctions leak in from the n-well at
VDD and cancel the nfet's. VREF stays within 0.06 mV of an ideal tap from -40 to 125 C (8x left +0.17 mV).

**A trim step needs a fraction of a square** (second review, case 3). About 38 ohm of the leg moves VREF by one
1.2 mV step, less than a square of res_high_po. Fix: an 8-unit shunt RSH carries the leg current across
TTOP-TBOT, and a 236-unit string in parallel divides its drop in whole unit segments, graded 2 to 4 units a step.

**Binned fet models broke current ratios.** A W = 4 copy of a W = 2 diode was off by about 8%, since the kit's
fets are binned in W and L. Fix: every ratio is made of identical units (m= or separate instances).

**Headroom of the bias mirror at ss, -40 C.** A pfet_01v8 of L = 4 needs a Vsg near 1.3 V at ss, -40 C, with no
room left at 1.7 V over the nfet diode. Fix: pfet_01v8_lvt mirror.

**Model range.** A single pfet of L = 20 lies outside the ss model's range; the bias start-up's weak pull-up is
two L = 10 devices in series.

**Floating fold nodes at chopper edges.** With break-before-make current-mode choppers in the OTA, the fold node
floated in the dead time, charged towards VDD and kicked the output at every edge. Fix: both current choppers are
make-before-break (each switch driven by the other phase's level), so all four conduct in the ~20 ns dead time.

**Mirror mismatch left unchopped** (second review, case 2). The mirror sat after the only output chopper, so its
mismatch was never modulated. Fix: a second chopper between the mirror drains and their cascodes, on the same
phases; the two mirror devices exchange branches every half period.

**Chopper frozen during start-up** (second review, case 1). A plan that held the chopper while NT was high would
settle a part with a 10 mV offset about 116 mV low. Fix: NT holds only the notch switches closed; the chopper
runs from the first clock edge. The `startup` bench runs the product and two copies with a 3-sigma offset of each
sign inside the choppers.

## Loop and benches

**Notch settling set every bench's length.** With Cs = 8 pF and Ch = 35 pF (51 pF in all) the loop settled by e
only every ~31 us, and every bench needed 300 to 500 us of transient. Fix: Cs halved to 4 pF, Ch to 17.5 pF
(2Cs + Ch = 25.5 pF): f_u ~10 kHz, settling by e every ~15 us; VREF is within 0.06 mV of its final value at
120 us, and its final value moved by +20 uV (1.25171 V against 1.25169 V, `idd` deck at tt). Phase margin
(`loop`, tt): 88.5 degrees; the sampled loop's roots 0.50 and -0.37 (R1, `tunref/zloop.py`).

**A latch flipped numerically at a CLK edge.** With mismatch, 19 of the 20 trim runs at tt failed their
settling check (two 4-period windows 0.3 to 1 mV apart). Cause: at one CLK rising edge a single time step of
about a nanosecond moved the chop flip-flop's master and slave nodes (the slave behind an off gate), and even
PH1, by volts: the latch nodes' own time constants are picoseconds, so over so long a step the latch is a
bistable DC problem and Newton may settle it in its other state. C toggled twice, the chopper held one state for
10 us, the next notch window held half a period of the chopped offset, and VREF stepped by about 2 mV at the swap
(tt sample 1 at 170 us of the code-16 reading; sample 12 at 150 us). Attempts, each on the failing readings:
1. Gear integration instead of the trapezoidal rule (`[spice] options = "method=gear"`): fewer such edges, not
   none (a CI run's trim samples still failed). A 50 ns maximum step still flipped; `reltol=1e-4` still flipped
   once and ran 2.7 times slower; `trtol=1` did not flip but ran 1.65 times slower.
2. CLK edges of 0.2 ns instead of 2 ns (the flip had come in the first step inside the 2 ns edge): sample 12
   clean, but the next CI run still failed 4 of the first 12 samples, now with the flip about 1 ns after the
   edge (samples 3, 5, 7, 10).
3. Time-step guards: bench-only pulse sources whose corners put breakpoints 0.5, 1, 2, 4, 8 and 16 ns after
   every CLK edge, so that ngspice steps finely while the clock generator switches (ngspice limits the step
   after a breakpoint to a tenth of the distance to the next one). Samples 7 and 10 clean; about 1.5 to 1.8
   times the time points and run time.
Fix: all three (Gear, 0.2 ns edges, guards) in every transient bench and the trim search. To pay for the guards
the trim readings were first let settle only 100 us after the ramp: 4 of the first 18 mismatch samples then
failed the settling check by a hair (the last two windows 0.10 to 0.12 mV apart, at 125 C or code 48), so the
readings settle 150 us again.
The flip comes and goes with simulator settings at random edges, so it is put down to the simulation, not the
circuit; the clock generator's behaviour with slow or missing clock edges stays with the corners step.

**Time step.** `tran 20n` made a 300 us run take minutes. Runs at 250 ns, 500 ns and 1 us maximum step gave
the same figures as a 50 ns run at tt (idd 24.803 uA, VREF 1.25168 V) in about 45 to 50 s each; the decks and
the trim search use 250 ns.

**A window that ended at the transient's stop.** The ripple window's last period ended exactly at the `tran`
stop time, so the last interpolation point lay on the edge and the post script refused it. Fix: stop times
5 us past the last window.

**The ladder bench found the bandgap's second solution, then ran away, then read too early.** An
operating-point sweep of the 64 codes with an ideal amplifier (op, then alterparam/alter for each code) gave
VREF = 0.415 V, the other solution of the ideal-amplifier bandgap; `.nodeset` did not hold the live one, and `%`
is not an operator in `let`. A transient servo came next, each with its own fault:
- started from all nodes at 0 (uic), the core's nodes jumped and the ideal servo drove VREF to -1000 V in
  0.2 us (the loop's sign is negative feedback only near the live solution); 6 us of transient took over 5
  minutes. Fix: `.ic` on the servo's node without uic, so the transient starts from the operating point with
  VREF held at 1.25 V.
- a transconductor straight into VREF is proportional: VREF's load (the core's 6 uA) needs 6 mV of SA - SB,
  and VREF sat at 1.14 V. Fix: a true integrator (1 mS into 10 pF) and a buffer to VREF.
- read at 0.9 of a 2 us code, VREF still moved by up to 3 mV between 0.5 and 0.9 of the code: the servo
  settles by e in about 1 us, not 0.12 us, since SA - SB moves by only a small fraction of VREF. A faster
  servo (4 mS and more) rang with the trim tree's own poles and crawled. Fix: 10 us a code; the post script
  fails the run if the readings at 0.7 and 0.9 of a code differ by more than 0.02 mV (0.016 mV at tt).
- code bits as B-sources with `floor(time/...)` had zero-time edges; pulse sources with 10 ns edges give the
  transient its breakpoints.

**Noise deck aborted.** `.noise` needs an AC magnitude on its input source; without `ac 1` on VSUP the run
stopped ("ac input not found") and no spectrum existed. The spectral plot is not the current one after `noise`
(the integrated-noise plot is), so the deck names it with `setplot`. Fix in `benches/noise.sp`.

**The VG window's DC sweep fell back to gmin stepping at every point.** Sweeping the OTA's forced output with
`dc` took over 10 minutes at tt. Fix: a 1 ms transient ramp of the same source (a quasi-static sweep); the
notch capacitors' C dV/dt current is constant and leaves dI/dV alone. The first figure of merit, the output
resistance within 6 dB of its peak, was ruled by the numerical ripple of tiny current differences near the
top of the gain (where dI/dV crosses zero); the range is now where the output resistance stays at or above
0.5 Gohm (80 dB with the OTA's gm), which the conductance shows without dividing by zero.

**A planted dead-reference fault that did not kill the reference.** Removing the bias cell's start-up injector
(its nfet from PB to NB) left the reference starting anyway (`idd` at tt, 24.80 uA): leakage and the loop's own
kick bring the beta multiplier up. The fault now turns off the IBP sink, so the output follower gets no bias:
VREF stays at 0.3 mV and the `idd` bench reports the reference dead.

**Noise.** The frozen-chopper `.noise` gives 1.94 uV/rtHz at 1 kHz at tt, of which 1.23 uV/rtHz is the
flicker noise of the OTA and input chopper (moved to 100 kHz by chopping) and 0.22 uV/rtHz the flicker of other
MOS devices; ngspice reports no share for the resistors and pnps, whose noise makes most of the rest. Less the
chopped flicker, 1.50 uV/rtHz against the 1 uV/rtHz stretch row (`noise` at tt). Not yet worked on: the core's
resistors and pnps are the next place to look (their currents and the resistor values), in the model step.

**Line regulation at ff_hot (open).** `line` at ff_hot gives 2.10 mV between 1.7 and 1.9 V against the 1 mV row
(VREF 1.2488 V and 1.2467 V), while tt and ss_cold give 0.04 and 0.03 mV. The frozen loop's operating points at
ff_hot already move 1.0 mV (`signoff sim signoff/tunref.toml loop --corner ff_hot --at vdd=1.7,1.9`: 1.2476 V and
1.2466 V), with VG 16 mV higher at 1.7 V; through the loop's 56 dB that VG shift explains only tens of microvolts.
Suspected: junction leakage at 125 C that follows VDD (the trim tree's pfet n-wells sit at VDD and feed the Q2
leg, where 1 nA moves VREF by 0.3 to 0.6 mV). Not yet tried; it stays pending.

**A goal on a figure that `signoff run` does not keep.** The project goal `offset.residual_3sigma_uv` (the residual
with 10 mV inside the choppers, R10) is printed by the offset bench in every `signoff sim`, but the CI run of
commit ea91703 ended its goals check in ERROR: that run kept only the rows' figures (spec.offset and the rest).
Cause: signoff run keeps only spec.ROW figures, so a goal on any other bench figure can't be bound. Fix, in
part: the figure moved to the ripple bench, whose copy already carries 10 mV inside the choppers at every corner
(9.501 / 18.853 / 28.806 uV at tt / ss_cold / ff_hot, `signoff sim signoff/tunref.toml ripple`), and the offset
bench lost its second copy, which doubled the cost of its 30 samples. The goal stays, listed pending with a
'tool:' reason, and `make goalcheck` (tunref/goalcheck.py) bounds the figure from the ripple runs' post logs.

**Faults that signoff did not count as caught.** In the same CI run's faults check, `reference_dead` against the
`current` row ended "no item of spec:current went from pass to fail": the idd bench refused to give a figure for a
dead reference (R8), which signoff counts as an error, not a catch. The input chopper held against the `offset`
row reran its 30 samples and was still running when CI's 7200 s ran out. Cause: a catch needs a row whose figure
fails, and both faults leave VREF away from 1.25 V, where every bench refuses its figure. Fix: the startup bench
now gives a copy whose VREF is not within 3% of 1.25 V over the final window (a reference that did not start)
the end of the final window, 300 us (the run is 305 us), as a lower bound of its settling time, and both faults are aimed at the `startup` row:
on patched copies at tt, 300 us against 200 us for each (dead: VREF 0.3 mV; chopper held: 1.165, 1.196 and
1.147 V for the three copies).

**A line deck that never used the corner's supply.** The same CI run refused the `line` row: the deck ramped
straight to vdd_min and stepped to vdd_max, never using the corner's own {vdd}. Fix: the supply now ramps to
{vdd}, starts the reference there, then steps to vdd_min at 60 us and vdd_max at 260 us (`line` at tt 0.031 mV
and at ff_hot 2.10 mV with the new deck, as before).

**The line row at ff_hot: the OTA runs out of output range at 1.7 V.** Analysis of the 2.10 mV at ff_hot (no fix
tried yet, so not one of the row's three attempts). The frozen loop (`loop` bench, `--corner ff_hot --at
vdd=1.7,1.9`) moves VREF 0.9 mV between the two supplies in both chopper states alike, so it is not an offset
that chopping removes. With the trim tree's pfet n-wells tied to a fixed 1.9 V on a scratch copy the shift stayed
0.9 mV (1.2475 V and 1.2466 V): the n-well leakage suspected before is not the cause. With SA - SB printed on a
scratch copy, the input error grows from -10.5 uV at 1.9 V to -87.6 uV at 1.7 V while the loop's DC gain falls
from 56.5 to 47 dB, and `signoff sim signoff/tunref.toml vgwin --corner ff_hot --at vdd=1.7` finds VG (0.834 V)
above the OTA's high-gain output range (0.125 Gohm of output resistance there, against 0.5 Gohm). Cause: at ff,
125 C and the lowest supply the OTA's output cascodes leave too little headroom above VG. Fix, for the corners
step: more output headroom in the OTA at ff_hot, or a lower VG there (a follower with more |VGS|), within the
ss_cold margin of 100 mV below.

## Corners step: the sign-off's cost

**A trim run cost 18 CPU-minutes.** In the CI run of commit 904ea49 the trim bench's 23 runs took about 420 of
the sign-off's 620 CPU-minutes: each of a run's 9 readings was a transient from every node at 0, 150 us of
start-up and settling before two 4-period windows, and the time-step guards doubled its time points. Fix (review
R15): the guards went with the latch fix (below); the readings are four temperatures (-40, 27, the bow's peak
40 C, 125 C) instead of six, since the `bow` bench shows one peak between 27 and 50 C; only a run's first
reading starts cold, and each later one starts warm from the state of a reading before it (ngspice's `wrnodev`
after the transient, every node including the clock generator's latches, read back as `.ic` without `uic`, the
clock restarted at the phase of the state). A warm start alone still left the change to settle: from the state
at 27 C a reading at 125 C started at 1159.7 mV and was still moving 0.9 mV a period after 70 us, and a code step
from 32 to 48 rose 0.13 mV a period after 70 us (scratch decks at tt). So the change is predicted too: the frozen
loop (benches/frozen_wiring.inc) is solved at DC at the old and the new setting, and the difference is added to
every analog node of the state. Then the first period's mean lay within 0.005 mV of the settled value for a
code step (32 to 48) and for -40 C, and within 0.13 mV at 125 C (scratch decks at tt, ngspice 45). The trim
at tt (`signoff sim signoff/tunref.toml trim --corner tt --samples 0`, schematic, before the latch fix) then took
154 s of CPU instead of about 18 minutes, and kept the same code, 32.

**A warm start for the steady-state decks stalled in its operating point.** The same prediction tried for the
deck benches (offset, ripple, line, step, idd: the frozen loop's operating point as `.ic`, no earlier
transient) had no state for the clock generator. Without `uic` the initial operating point, with the clock
generator's latches and its new missing-clock ramps free, went into gmin stepping and took 380 s, and the
chopper did not toggle afterwards; with `uic` (nodes without `.ic` at 0) VREF jumped to 1.55 V at the start and
was still 10 mV high after 60 us (ripple and offset decks at tt, scratch). Fix: those decks stay cold, every
node from 0, with windows moved in from 200 us to 120 us after the start (130 us for the offset's microvolts) and
4 periods long instead of 10; only the trim's later readings, which have a whole earlier state, start warm.
A second attempt built the start state from one ngspice run: a copy of the product with only the clock
generator's outputs replaced by DC phases (so every device keeps its place in the netlist and its mismatch draw),
two operating points (`alterparam` of the chopper state and `reset` between them) and a five-period transient for
the clock generator's state. At tt, mismatch sample 1, the mean of the two operating points lay 0.02 mV from the
cold run's settled VREF (1.249925 against 1.249944 V), but the clock generator, solved at DC with the rest, left its
missing-clock hold capacitors at values that made the detector fire on every half period, and in sample 2 the
operating point failed in gmin and source stepping (scratch runner and decks, `signoff sim ... --samples 2`).
Not pursued further in this step: the decks stay cold.

**The R10 goal that signoff run could not bind.** A `[[goal]]` on the ripple bench's second figure ended in error
in every run (signoff keeps only rows' figures), so a 'tool:' pending row and an own script stood in for it.
Fix (review R19): the bound is a row of the project's own configuration, `residual_3sigma` (at most 60 uV, every
corner), and the goal, its pending row and the script are gone.

**The held-chopper fault, aimed at the residual row, gave no figure.** With the input chopper held straight in
the wiring (the chopper is drawn now, so a patch of its schematic would change nothing the rows simulate, review
R21), the ripple bench refused its run: VREF 1.1987 V over the window, outside R8's 3% alive window (patched
copy, `ripple` at tt). Cause: the bench puts 10 mV inside the choppers on purpose, and once chopping fails the
loop settles up to 11.6 times that away (116 mV); a refused run is an error, which signoff does not count as a
catch. Fix: the ripple bench's alive window is R8's 3% widened by that shift, 12.3%; a dead reference (0 V, or
the bandgap's other solution near 0.4 V) still lies far outside it, and every other bench keeps 3%.

## Corners step: the drawn core and chopper, and where the accuracy goes (R17)

**The trimmed curve tilted in some samples: the pnp units.** The worst of 20 trim samples at tt read 0.392%, its
VREF(T) tilted against a middle sample's (+1.2 mV at -40 C, -2.5 mV at 125 C). The `tilt` bench (core and trim
cell, ideal amplifier, continuous trim at 27 C, `signoff sim signoff/tunref.toml tilt --corner tt --samples 20`)
found the same in its sample 4 (+1.40 / -2.74 mV). Rerun with one class of mismatch off at a time (each class's
`mult` raised so that the kit's mismatch term vanishes, scratch decks): pnp units off, +0.007 / +0.017 mV; ratio
resistors, R4, trim resistors or trim switches off, unchanged (+1.40 / -2.72 to -2.77 mV). Over the 20 samples
the rms tilt was 0.73 / 1.37 mV with all mismatch on and 0.03 / 0.09 mV with the pnp units off. Cause: the kit
ties each pnp unit's XTI to its saturation-current mismatch (XTI = 5 (1 + mm_is)), which bends VREF(T) in a way
a PTAT trim cannot remove, and Q1 was a single unit whose error enters with the loop's whole gain. Fix: Q1 as 4
units and Q2 as 36 (1:9 instead of 1:8, so the resistors stay): rms tilt 0.42 / 0.80 mV, the worst of 20 samples
at its own best target 0.318% instead of 0.361% (tilt bench, continuous trim). The cost: a quarter of the current
density adds curvature, the bow grows from 4.06 to 5.39 mV (bow bench at tt) and the trim target's offset from
1.94 to 2.68 mV (tunref/trim.py). The OTA and choppers are not in that deck: the offset row's worst residual,
39.55 uV, times 1/beta is 0.46 mV before trim, about +0.10 / -0.15 mV of tilt after it.
Attempts on the way: 4:32 units at the same currents dropped Vbe by Vt ln 4 and moved the trim code to 65, out
of range (fix: ratio 1:9 and the trim taps moved 15 units towards TBOT); R4 shortened to re-centre code 32
scaled the zero-TC voltage and tilted the trimmed curve (-7.4 mV at 125 C), so it was reverted.

**The chopper's bench gave no figure.** `chop_inj` printed its `.meas` results but `let` could not use them under
`ngspice -b`. Fix: the transient and the measures run inside `.control`.

**The drawn chopper's input tracks ran at one height.** The injection residual of the drawn chopper was 0.43 to
1.09 uV (its own configuration, three corners), against about 0 on the schematic. Fix: the two input tracks swap
heights at the cell's axis (IN jogs on metal2, IP crosses on metal3): 0.0048 to 0.0092 uV.

**A layout edit deleted R5's 30 segments.** A comment replacement in the core's layout script ran on to the end of
the cell; LVS caught it (resistor count) and the segments were restored.

**Operating points found the bandgap's other solution in the R17 deck.** `op` with `.nodeset` found the 0.59 V
solution at -40 C in 4 of 20 samples. Fix: 12 us transients from `.ic` without uic, as the bow bench does. A
class loop in the same scratch deck ran the same class every time (ngspice's `if $x eq word` does not compare
strings); numeric class indices fixed it.

## Corners step: the OTA's output range and the loop (R14, R15)

**The OTA's output range ended below VG at ff, 125 C, 1.7 V (R14).** Cause: cascodes sized at W/L = 1 ran in
strong inversion at ff, 125 C and needed about 0.28 V; with the top sources' Vsd the top of the range fell below
VG at 1.7 V, and the nfet side limited the gain. Attempts (`signoff sim signoff/tunref.toml vgwin --corner C --at
vdd=1.7,1.9`, and `line`): (1) wide cascodes (pfet 64/8, nfet 32/8) with the cascode bias retuned: VG back inside
the range at ff_hot, 1.7 V (49 mV below, 96 mV above, a scratch DC sweep); (2) an input-pair cascode and wider
tail and bias units: DC gain at 125 C about 87 to 90 dB, windows still narrow; (3) MNB3 swept (W 0.6 to 0.85) and
the follower widened (W 11 to 14): with W 0.78 and 14, the smallest margins are 77 mV (ss_cold, 1.9 V, below VG)
and 84 mV (ff_hot, 1.7 V, above). `line` is met at every corner: 0.017 / 0.063 / 0.041 mV at tt / ss_cold /
ff_hot (was 2.10 mV at ff_hot; loop DC gain at ff_hot, 1.7 V 63 dB, was 47), on a scratch copy with the first
cut's clock generator. Why the 100 mV margin stays missed: at 125 C the OTA's output resistance peaks at about
0.9 Gohm, so its 0.5 Gohm window is only about 200 mV wide over both supplies, and the mirror must stay at
gm/ID <= 8 at ss_cold (R7), which sets its saturation voltage near 0.46 V at ff_hot. A cascode bias whose drain
margin grows with temperature faster than MNB3's would close it.

**The new core squeezed the OTA's tail.** The 4:36 core (R17) lowered SA to 0.48 V at ff_hot, which left the tail
node at 0.11 V (triode) and gm at 21 uS. Fix: bias and tail units at W/L 8/2, and the cascode gate VCN from a
diode stack instead of from the tail.

**The vgwin bench read capacitance as conductance.** On its 1 ms ramp the wide cascodes' gate-drain capacitance,
which changes where they leave saturation, added a C(V) dV/dt current of about 2 nA that the post script read as
output conductance. Fix: the ramp goes up and back down (2 + 2 ms) and the two ramps' conductances are averaged.

**A faster loop is bounded by the OTA's swing (R15).** The aim was a slow root of 0.3 at every corner. The loop's
gain per period spreads 1.8:1 over the corners, and a slow root of 0.3 everywhere with no root beyond 0.6 needs
Cs/(Cs + Ch) <= 0.05 and a large gain per period; that swings the OTA's output by about 1 V per 10 mV of chopped
offset (gm Vos T / 2 Cs), far outside its range. Cs 5 / Ch 21 pF with 1.5 times the gm gave a worst slow root of
0.54 at today's swing; 0.50 needs 2.5 times the swing, 0.29 about 6 times. Kept: Cs 3, Ch 15 pF, worst slow root
0.547 and worst fast root -0.551 over both supplies and chopper states (`loop` bench), phase margin >= 88.2 deg.

**The OTA's layout: metal1 spacing and a script clash.** The gate strap ran 0.07 um above the gate pad of the
minimum switches (metal1 spacing 0.09 um); it now starts at the pad's top. In the script's .mag parser, `lassign
... a b c d` overwrote the cell name `c`; the variables were renamed.

## Corners step: the clock generator (R16, R3, R20)

**What flipped the latch (R16): the simulation, not a race.** The old trim deck's code-16 reading at 27 C, a cold
start to 243.75 us with no time-step guards, the first cut's clock generator (scratch decks, one sample each):

| settings | samples | result | CPU each |
|---|---|---|---|
| Gear, 0.2 ns CLK edges, 250 ns largest step | 1, 3, 5, 7, 10, 12 | all clean: 46 PH1 edges, none missed | 50 to 52 s |
| trapezoidal, 2 ns edges, 250 ns | 1 | a toggle missed (PH1 at 20.002 us, next at 30.02) | 43 s |
| same | 12 | a toggle missed at 130 us | 38 s |
| trapezoidal, 2 ns edges, 25 ns largest step | 1 and 12 | clean | 90 s |
| trapezoidal, 2 ns, 250 ns, 11 more nodes saved | 1 | clean | 51 s |

The flip comes and goes with changes that cannot touch a real circuit (nodes saved, run length): one accepted
time step across a fast edge lets Newton settle a static latch on its other DC solution. Fight-free latches do
not cure it: a redesigned clock generator with C2MOS latches (clocked inverter in, clocked inverter as feedback,
one clock pair, no ratioed fight) flipped the same way, alone (its N master in one 0.2 ns step at a CLK edge, its
clocks steady) and in the whole loop at tt with no mismatch (a static NOR latch set in one 2.4 ns step across a
CLK edge), and was clean only with the time-step guards or with trtol 1 to 3 (1.7 to 2.8 times the CPU).
Kept: the first cut's clock generator with Gear integration and 0.2 ns edges, which held the six samples that had
flipped, and no guards; the fight-free latches stay pending (signoff/pending).

**The missing-clock fallback (R3, R20) did not work in the whole loop.** A 10 us detector is too slow: with CLK
held low for 10 us (121 to 131 us, first-cut clock generator) VREF moved 82.2 mV (6.57%) on the +10 mV copy and
40.3 mV (3.22%) on the -10 mV copy, since a held chop state integrates gm Vos into the notch. A design that learns
CLK's half periods (two ramps on a 0.2 uA bias, sampled onto hold capacitors at the end of each half; a comparator
firing 50 mV past the learned value, about 10% late, supplies the missing edge and then runs a local oscillator on
the same ramps; the return waits for a notch edge and a whole window) detected within 2.8 us and ran 200 us alone
(clock generator alone), and the switch to the oscillator moved VREF only 0.10% / 0.14% on the +-10 mV copies at
tt. But in the whole loop the oscillator stalled after 70 to 100 us, at ss_cold its mode flag fell and rose
during the stall, and after the hand-back the detector fired again and again (VREF up to 8.3% off at tt); it also
fired falsely during start-up (start-up 167.6 us at tt against 50 us), and with 410 transistors instead of 158
every transient cost 2.4 to 2.8 times as much. On the way: a comparator whose nfet pair's low output level (the
tail node, 0.8 V) read as high fired spuriously (fix: a pfet second stage to VDD); a toggle flip-flop clocked by
the comparator's slow edge toggled twice (fix: a NAND set latch). Causes of the whole-loop failure not confirmed
(a numeric flip at an oscillator edge; a wrongly learned half period that the hand-back never retrains). Not
committed: the product keeps the first cut's clock generator, and the fallback, its `noclk` bench and rows stay
pending.

**The extracted OTA left 160 uV of the ripple bench's 10 mV.** With the drawn OTA extracted, `ripple` at tt read a
residual of 163.5 uV (row 60 uV) and 0.55 mV peak to peak; with the OTA's schematic and the core and chopper
extracted, 1.9 uV (scratch configuration). Cause: every metal2 track of the OTA's two channels runs the whole
360 um row, so neighbouring tracks coupled by 18 to 24 fF, and not alike for the two nets of a pair: INN lay
beside PH1 (18.3 fF, INP beside no phase), and W1-Z2, S1-X2, D2-X1, OUT-Z1 coupled by about 20 fF where their
mirror pairs had 0.3 to 4 fF; each chopper edge kicked one side only. Fix: the nets take every other track, with
a VSS shield between each two (layout/tunref_ota.tcl): residual 2.58 uV at tt and 30.1 uV at ff_hot, peak to peak
0.036 and 0.053 mV (`signoff sim signoff/tunref.toml ripple --corner C`, extracted; OTA DRC and LVS clean).

**A window that caught the notch's release.** With the windows moved in to 120 us, the ripple bench read 0.31 mV
peak to peak on the schematic: the notch's release from start-up (T cleared on the first notch edge after NT
falls, about 140 us at tt) lay inside it, while a whole period from 130 us held 0.025 mV. Fix: every deck window
starts at 200 us.

## Corners step: CI

**Four of 12 trim samples refused their own prediction.** The frozen loop's operating point at code 48 read
1.2912 V in samples 4 and 11, and at code 16 1.2018 V and 1.2083 V in samples 6 and 9 (`signoff sim
signoff/tunref.toml trim --corner tt --samples 12`), outside the 3% window the search held it to, so those runs
gave no figure. Cause: the frozen loop holds one chopper state, so its VREF carries the sample's unchopped
offset times 1/beta (tens of mV); the window was R8's for chopped readings. Fix: the operating point's check only
tells the live solution from the bandgap's others (0 V, near 0.4 to 0.6 V), at 15%; every transient reading keeps
R8's 3%. All 20 samples then gave a figure (CI).

**The trim bench failed in CI only.** The clean clone lives under /tmp/tmp.XXXX with capitals; ngspice lower-cases
a path given to `wrnodev`, so no state file appeared and all 23 trim runs refused (CI run of commit aa0acb7). Fix:
`wrnodev` and `wrdata` take names relative to the run folder, where ngspice runs.

**CI read a CPU time of 0 s.** `.ci/run` took `times` through a process substitution, whose subshell has no
children of its own, and so printed 0 s and "within budget" while bash's own `time` read 154 min user and 2 min
system (CI run of commit 00ce286, the table per bench 144.1 CPU-minutes of ngspice analysis). Fix: `times` runs in
the script's own shell, into a file.

**156 CPU-minutes against 150.** That run (signoff on all 8 cores) spent 56.7 CPU-minutes in the trim bench, 33.0
in the offset bench's 30 samples, 15.9 in startup and 14.7 in the reference_dead fault's startup runs. Fix: the
sign-off runs on at most 4 cores (a run's CPU time grows when every core is busy), the trim's cold reading settles
70 us instead of 90 us before its windows (a reading not settled continues warm), every reading ends 0.5 us after
its last window instead of 3.75 us, and the offset window starts at 180 us instead of 200 us at tt (the notch's
release lies near 140 us).

**Four cores did not save CPU time.** With `signoff run` on at most 4 cores, shorter trim readings and the offset
window from 180 us, `make test` took 157 CPU-minutes (user 155.2, system 2.1; ngspice analysis 143.1: trim 51.0,
offset 29.6, startup 16.9, the reference_dead fault's startup runs 18.1) and 3089 s of wall time, against 156.2
and 1703 s on 8 cores (CI runs of commits 88caacb and 00ce286): the trim and offset cuts saved about 7 CPU-minutes
and the busier machine cost them back in the faults. Fix: `signoff run` on every core again; the budget stays
unmet (pending).

## Model and datasheet step (step 3)

**A fault's startup runs cost three copies.** The `reference_dead` fault reran the startup bench, whose deck held
the product and its two copies with +-10 mV inside the choppers, at three corners: 14.7 and 18.1 CPU-minutes in
the CI runs of commits 00ce286 and 88caacb. Fix (review R15, faults on one-copy benches): the startup bench is the
product's copy alone (the locked `startup` row), and the offset copies are the bench `startup_vos` with a row of
the project's own, `startup_offset`, at the same 200 us at every corner. At tt the one copy took 108.5 s of
ngspice analysis and the two offset copies 282.4 s (`signoff sim signoff/tunref.toml startup --corner tt`, and
`startup_vos`), settling at 50.11 us and 40.0 / 50.07 us. The fault alone (`signoff run signoff/tunref.toml --only
faults`, this commit's tree) read 250 us at every corner, caught, in 116 + 139 + 142 s. Two copies cost 2.6 times
one, not twice: their start-up edges fall at different times and the transient takes the union of both copies'
time steps.

**`signoff run --only faults` reruns the whole spec.** Run to check the faults alone, it started a clean
specification run (`faults/clean-spec`, every trim sample among it) beside the faults; it was stopped once the
three faults had read their figures (input_chopper_held: residual 3959.6 to 9941.9 uV; notch_switches_closed:
ripple 30.7 to 54.5 mV; reference_dead: 250 us at every corner). Faults are therefore checked in the CI run itself.

**The poly resistors make thermal noise in ngspice.** Before the noise estimate is trusted (known-here), one
res_high_po unit segment of the core alone: its density at 1 kHz is sqrt(4kTR) to the printed digit at tt (1324.6
ohm, 4.6859 nV/rtHz), ss_cold (1458.1 ohm, 4.3329) and ff_hot (1201.1 ohm, 5.139) (`signoff sim
signoff/tunref.toml resnoise --corner C`, benches/resnoise.sp). So the `noise` bench's figure counts the
resistors' thermal noise.

**The model's Vbe needed more than XTI and EG.** The kit's pnp has VAR = 4.3 V, IKF = 0.39 mA and a base-emitter
leakage (ISE, NE = 1.64). Left out, each moves dVbe by 0.04 to 0.4 mV, which becomes 0.4 to 4.7 mV at VREF. Fix:
at each temperature the internal Vbe is fitted as N Vt ln Ic + b + Rhi Ic, and 1/beta as A + B Ic^p; RB and RE come
from the terminal less the internal Vbe; XTI and EG are then fitted (4.978 and 1.1248 eV) and checked against the
kit's 5 and 1.125 (the `model` bench at tt, `signoff sim` with the bench in a scratch configuration).

**The model's first hand-worked core case had a ladder step of 0.36 mV**, outside the product search's 1.2 mV +-30%
window, so the search refused it. Fix: Rnet 4 kohm with a tap-fraction step of 0.0075 (tests/cases/
model_core_hand.json). **The model's trim-log reader missed the 27 C reading**, as it read only after the "kept
code" line; it now reads the whole log and keeps the last reading at each temperature.

**Hold repair ran out of buffers at the clock tree.** The control logic's first flow stopped in CTS with RSZ-0060
("Max buffer count reached") after 102 hold buffers; before repair 60 endpoints missed hold, the worst by 1.08 ns.
Cause: `set_clock_uncertainty 1.0` applied to hold as well as setup, and a hold check compares an edge with
itself. Fix: 1.0 ns for setup and 0.05 ns for hold (flow/constraint.sdc); hold then took 18 buffers, and the final
hold slack was 0.133 ns at the fast corner (`signoff sim` of the `flow` bench, scratch configuration).

**Global placement spun on eight threads.** With NUM_CORES = 8 each of the two global placements of this
~200-cell block took 24 s of wall time and 141 and 131 CPU-s, against 1.4 and 1.8 CPU-s on one thread (the
"CPU time" lines of the flow's 3_*_place_gp*.log). Cause: OpenMP's default active wait. Fix: the flow runs with
NUM_CORES = 1 (126 CPU-s for the whole flow; OMP_WAIT_POLICY=passive with 8 threads took 155 CPU-s).

**A READY counter that trusted CLK alone passed the first logic bench.** A mutant of the RTL (applied by hand, not
kept) that counted every notch edge without checking that PH1 had been low the edge before passed every check, as
the bench's chopper always turned. Fix: the bench holds the chop state stuck high after a second NT, and READY
must stay low until the chopper turns again (check `ready_waits_for_a_turning_chopper`).

**The missing-clock fallback, second attempt (R3, R20), did not work either.** Two ramps on an lvt pfet's gate
capacitance (+-0.6% over the corners, where a MIM capacitor moved +12.4 / -11.7%) time the divider clock's high and
low halves against a res_high_po threshold (t_d 2.8 to 3.2 us); a ramp that reaches the threshold sets the flag F,
which switches an AOI22 from CLK to an oscillator on the same ramps, and the hand-back waits for a CLK rising edge
that ends an oscillator low half between 5/9 t_d and t_d; NT holds F low through start-up. A window stays balanced
when CLK stops low; when it stops high one window holds t_d - 2.5 us extra (0.3 to 0.7 us, about 9.4 mV of VREF a
microsecond with 10 mV inside the choppers). At tt a `noclk` bench (two copies, +10 and -10 mV inside the
choppers, CLK stopped 200 to 400 us, 560 us) read 0.31% for the largest deviation and 0.22% from 100 us after each
switch-over (aims 1% and 0.5%); at ss_cold and ff_hot F fell and rose again with CLK absent and VREF moved 1.8 to
3.8%, so the post script gave no figure (scratch copies of the clock generator and scratch configurations,
`signoff sim ... noclk --corner C`). Causes: static latches (F, K, ARM) switched by internal events that fall
inside time steps of 11 to 207 ns (no CLK breakpoint is near them) settled on their midpoint or in the wrong
state; and the timeout that set F ended itself within nanoseconds by resetting its own ramp (a 0.1 us delay of
the reset fixed that with the clock generator alone). The fallback also made every transient cost 40 to 66% more
CPU (startup at tt 107.1 against 74.8 s, with 9.8% more iterations over the same time points); 100 idle devices
added to today's clock generator cost +59% alone, so the cost follows the device count (about 0.6% of a transient
a MOS). On the way: an R C spread first read from a resistor's current at t = 0 of a uic transient was wrong
(MIM with res_high_po spreads +20 / -17% over the corners, hence the gate capacitance); a hand-back window narrower
than the oscillator's phase slip was skipped (VHB/VTH from 5/7 to 5/9). Not committed; the fallback stays pending.
A third attempt would design to a budget of about 25 devices, hold its state on capacitor nodes rather than
feedback latches (no midpoint to settle on), and check the false-detection margin (6% at ff_hot) under mismatch.


**The datasheet's tables, first written from the CI run.** Three faults of the writers showed on the CI run of
commit 5c326bf, none in the product: the model's budget read the offset samples from run.log, while signoff
leaves a post script's figures in post.log (fix: post.log first; a pytest case); a kit figure's words held "||"
(a parallel pair) and a row's words "|Vref(1.9 V) - Vref(1.7 V)|", which opened new columns in the markdown
tables (fix: pipes escaped); and the accuracy row's values.csv holds only its 20 samples, so the table had no
typical figure (fix: a row over samples also takes its bench's figures at the nominal corners from the same run's
logs, said so above the table).

**ngspice's device bypass cut CPU but not honestly.** With `bypass=1` added to the [spice] options, the offset
deck of mismatch sample 11 at tt took 60.1 s of analysis against 78.7 s (a copy of the run folder of `signoff sim
signoff/tunref.toml offset --corner tt`, run with that folder's .spiceinit; without it, ngspice's default parsing
gives another mismatch draw, 16.3 uV instead of 41.85). But the period means of SA - SB scattered by 2 uV where
they agreed within 0.1 uV (-39.7 to -42.0 against -41.8 to -41.9 uV), the ripple bench at tt read 0.1714 mV peak
to peak against 0.0357 mV (numeric noise, not ripple), the line bench 0.0195 against 0.0115 mV, and the trim
search's first operating point landed at 1.657 V instead of the live solution, so the search refused (scratch
configuration with the option, `signoff sim ... ripple|line|trim --corner tt`). Not taken: the options stay
`method=gear trtol=20`, and the CPU budget stays as measured.

**The missing-clock fallback, third attempt (R3, R20), met both figures at tt only.** Designed to a small budget
with its state on capacitor nodes, as the second attempt's note proposed: the divider's clock is CKI = CLK xor F
(a TG mux) and F is written only by a timeout. Two ramps time CKI's halves, each charged through a res_high_po from
VDD into about 1.5 pF (an lvt pfet's gate) and compared with VDD/2 from two equal resistors, so t_d = R C ln 2 plus
the comparator's delay, ratiometric to VDD and free of the MOS thresholds: 3.04 / 3.16 / 2.93 us at tt / ss_cold /
ff_hot, 2.78 to 3.24 us over 12 mismatch samples at tt and at ff_hot, no false detection while CLK runs (clock
generator alone). When CLK makes no edge for t_d, the running ramp's comparator writes F and CKI toggles: a local
oscillator of half period t_d; a returning CLK edge toggles CKI at once, with no mode flag. In the whole loop (the
`noclk` bench as in the second attempt) dev_max_pct / settle_dev_pct read 0.93 / 0.22 at tt, 1.29 / 1.31 at
ss_cold and 2.09 / 0.37 at ff_hot against 1 and 0.5 (`signoff sim attempts/missing-clock-3/clk3_C.toml noclk
--corner C`, run from the scratch copies before they were kept on branch `missing-clock-attempt-3`). Causes:
(1) at the product's trtol=20 ngspice accepts a time step in which an internally made edge completes (up to
0.22 us at an oscillator edge in the whole loop: the next step comes out at about 0.9 of the old one), and Newton
may then settle any bistable node in either state, so the divider's keeper latches flipped with no input change,
even with a 5 ns step limit; the working version needed dynamic divider latches (0.2 pF each, no keeper) and a
0.4 us gap between the divider's two clock phases, which put numeric jitter on the PH edges (ripple at tt 0.178 mV
peak to peak and a residual of 9.9 uV, against the product's 0.036 mV and 2.6 uV; with a 10 ns gap 0.047 mV, but
+79% CPU in start-up). The ss_cold failure was one oscillator half of 0.61 us, numeric: with trtol=7 in a copy of
the deck the same run read 0.54 / 0.19. (2) The hand-back is not bounded: the first returning CLK edge is taken
at whatever phase it comes and may cut a half anywhere from about 0.4 us to t_d (1.43 to 2.84 us in these runs),
up to about 2.6 us of window imbalance, about 2% of VREF with 10 mV inside the choppers; the ff_hot failure is
this, and is real. An absorbing window (a CLK edge near an oscillator edge rewrites F instead of toggling CKI) did
not work, as the held ramp's comparator is only half on. The fallback took 46 devices (38 MOS) and the divider's
change 24 keepers out and 6 capacitors in, against the 25 to 40 aimed at; start-up at tt settled at 50.48 us (the
product 50.11 us) with 11% fewer time points. Not taken into the product: three recorded attempts have not met
the two figures at every corner, so `tunref-missing-clock` stays pending with these best figures until the rest
of the specification is built. What a fourth design needs: a hand-back that waits for a CLK edge within about
1 us of the oscillator's own (phase slip guarantees one), built without an internally timed latch, and benches
that resolve internal edges (trtol 7 in the fallback's own bench; what that costs was not measured).

**The missing-clock hold (R3, R20's second choice), taken into the product.** After three oscillators, the
review's second choice: when CLK has made no edge for t_d, HOLD opens every notch switch, so Ch holds VG and VREF,
the window that was running keeps its charge on its Cs, the chopper and the divider keep their state, and when CLK
returns the same window goes on where it stopped; the loop never runs unchopped. The detector is two RC ramps
(each held at VDD through one CLK half, discharged through a res_high_po into an lvt nfet's gate through the
other) against VDD/2 from two equal resistors, so t_d = R C ln 2 plus the comparator's delay, ratiometric and free
of the MOS thresholds, and one lvt comparator with both ramps on one side (the held ramp sits at VDD, off); HOLD
is a level, no latch, and NT pulls the threshold to 0 through start-up; 25 devices in the clock generator, 5 in
the notch. Three faults on the way, each in the `noclk` bench (scratch copies, `signoff sim ... noclk --corner
C`): (1) the ramp capacitor's gate and drain were swapped in the first netlist, so HOLD fired 0.1 to 0.5 us after
every CLK edge (clock generator alone); (2) with every switch open the OTA's output ran to a rail, and when CLK
returned its node's charge and its recovery landed on the window's Cs: VREF held within 0.06 mV through the stop
but jumped 20 to 70 mV after the return (dev_max 2.1 / 1.3 / 5.8% at tt / ss_cold / ff_hot); fix: the notch
clamps its input during the hold to VCL, a divider near VG switched on only then (first 0.81 V: the returning
node still moved the window's Cs by 8 mV at tt; then 0.72 V); (3) at the product's trtol 20 the hold's start and
end, internal edges of the detector with no CLK breakpoint near them, fell inside long time steps, and VREF
jumped 4 to 23 mV at the hold's start in the two-copy deck while a one-copy deck of the same circuit showed no
jump (numeric): the noclk deck runs at trtol 7, ngspice's default (the product's other benches keep 20; this
costs the bench about 12 CPU-minutes a corner, 730 s of analysis at tt). Then dev_max_pct / settle_dev_pct read
0.335 / 0.0033 at tt, 0.430 / 0.415 at ss_cold and 0.710 / 0.0034 at ff_hot (rows 1 and 0.5), with the hold
from 3.07 / 3.33 / 2.87 us after CLK's last edge (scratch configurations with this clock generator and notch,
the committed netlists but for two node names and the comments). With the threshold tied to 0 (the fault
`missing_clock_hold_off`) the hold came only as a ramp ran out, 9.8 us after CLK's last edge, and VREF moved
4.77% (tt, scratch run of the patched netlist). What the hold does not do: the chopper stops while CLK is missing (the oscillator
of the first choice stays pending), and HOLD is not brought out to a pin, so the control logic's LOSC input is
tied low in this release.

**A fault's patch went stale with the notch.** The CI run of commit db6e87d met every row but ended `SIGNOFF FAIL`:
the planted fault `notch_switches_closed` no longer applied (both hunks failed), since its context held the
notch's old port list. Cause: the hold changed `tunref_notch`'s ports and added the clamp, and the patch was not
regenerated with it. Fix: the patch made again from the current notch (the same four switches' gates tied on);
it applies, and the patched copy's ripple bench read 42.3 / 30.7 / 54.5 mV peak to peak at tt / ss_cold / ff_hot
against 0.5 mV (`signoff sim signoff/tunref.toml ripple --corner C` in a patched copy). Every fault's patch is
now dry-run against the tree before a CI run.

## The trim tree's leakage by design (design review R27)

**The tree's leakage rested on the kit's n+/p+ leakage ratio.** Every tree node hangs on a tap through an on
gate, so the junctions of all 252 devices draw on the Q2 leg; the gate of commit cd8a86a cancelled the nfets' n+
leakage to VSS with its pfets' p+ leakage from the n-well at VDD (pfet 9x the nfet's width). In silicon that ratio
may be off by 2x. Scratch deck (the drawn core and the trim cell, an ideal servo forcing SA = SB, ff 125 C): with
the tree nfets' junction areas alone at 0.5x and 2x, VREF moved -0.76 and +1.52 mV at code 0 (-0.70 and +1.41 mV
at code 63), which the 27 C trim cannot remove. Fix: every tree body on one well node BW (the pfets' n-well, the
nfets' p-well in a deep n-well tied to BW as well), held by a five-transistor follower on S102, the string node
at the middle of the 64 taps. A junction then sees only its tap's few mV from the middle, and the wells' leakage
to the substrate comes from VDD through the follower. Same deck, code 32: VREF 0.011 mV below the cell with no
tree junctions at all, 0.005 and 0.023 mV below with the nfets' areas at 0.5x and 2x; code 0 and 63, 0.002 and
0.022 mV. The pfets went from W=9 to W=2: with their bodies at the tap the gate keeps its on-resistance (1.31 /
3.38 / 1.04 kohm at tt / ss_cold / ff_hot, against 1.26 / 3.72 / 0.93 kohm; scratch deck of one gate, 1 mV
across).

**The kit's p-well/deep-n-well diode gave the well node a false solution.** With the DNW at VDD and the
junction modelled by `sky130_fd_pr__model__parasitic__diode_pw2dn` (anode BW, cathode VDD), ngspice's operating
point put BW at -0.16 V with the follower alone (ff, 125 C) and, in the whole trim cell, 0.3 V below or above the
taps, where the forward-biased junctions fed tens of uA into the string (VREF 1.51 V in the servo deck). Removing
that one diode gave BW 5.3 mV from its input (the follower's own offset, below). Cause: not found (the same diode passes no current at all on its
own at 1.35 V reverse); the model is not trusted here. Fix: the DNW tied to BW, so the p-well/DNW junction has no
bias and needs no model; the DNW's and the n-well's leakage to the substrate are `diode_ps2dn` and
`diode_pd2nw` from VSS to BW (0.24 nA for the n-well at ff, 125 C).

**The follower's own offset set the leakage.** A first follower (pfet_01v8_lvt pair W=5 L=4, nfet_01v8 mirror
L=8) sat 7.8 mV above S102 in the servo deck at ff 125 C, where the taps are at 0.49 V and the mirror diode at
0.66 V: the pair's drains differ by 0.17 V, and DIBL turns that into offset. VREF was then 0.33 mV low, and the
nfets at 0.5x and 2x spread it by 0.52 mV. Fix: pair L=8 and an lvt mirror (its diode near BW): 0.48 mV above
S102 in the same deck, and the follower alone reads +0.24 / -0.92 / -2.9 mV at ff 125 C / tt / ss -40 C, where
only the hot figure matters (the junctions leak about 1e-5 as much at -40 C).

**Scratch decks need the run folder's `.spiceinit`.** Decks written by hand for the above first ran without
`ngbehavior=hsa` ("No compatibility mode selected"); they were rerun with it, as the known-here facts say.

**Runs on the new cell (commit abc402b), and what was not run.** `signoff sim signoff/tunref.toml ladder --corner
tt`: step 1.280 mV, INL 0.158 LSB, DNL 0.309 LSB (0.160 / 0.308 on the old cell, same command). `signoff sim
signoff/tunref.toml trim --corner ff_hot`, given without `--samples 0`, ran the row's mismatch samples at ff_hot
in parallel and was stopped; the samples that finished read inaccuracy_pct / drift_ppm / code 0.2465 / 22.075 /
32 (seed 2), 0.2183 / 24.228 / 36 (3), 0.2740 / 28.812 / 32 (4), 0.2585 / 22.062 / 34 (5), 0.2458 / 20.659 / 35
(6), 0.2052 / 23.534 / 32 (7) and 0.2236 / 22.698 / 31 (8), all within 0.5%. A scratch copy of the worktree with
the tree nfets' ad, as, pd and ps at 0.5x, the same command, finished seeds 2, 3 and 6: 0.2465 / 22.195, 0.2218 /
24.444 and 0.2458 / 21.079, the same codes, VREF(125 C) 0.024, 0.045 and 0.087 mV lower than the product's, which
is within the readings' settling tolerance (0.1 mV).

**The junction ratio no longer matters (the check of design review R27).** `signoff sim signoff/tunref.toml trim
--corner ff_hot --samples 0` on the cell of commit abc402b, and the same in two scratch copies with the tree
nfets' ad, as, pd and ps alone scaled by 0.5 and by 2 (the product keeps its true areas), all on the bench
settings of that commit:

| tree nfet junctions | kept code | VREF at 27 C | VREF at 125 C | inaccuracy | drift |
|---|---|---|---|---|---|
| 1x (the product) | 33 | 1.252055 V | 1.246858 V | 0.2513% | 25.27 ppm/C |
| 0.5x | 33 | 1.252055 V | 1.246867 V | 0.2507% | 25.23 ppm/C |
| 2x | 33 | 1.252055 V | 1.246843 V | 0.2526% | 25.34 ppm/C |

A 4:1 change of the n+/p+ leakage ratio moves VREF at 125 C by 0.024 mV, against about 2.2 mV (0.76 + 1.52 mV,
code 0) for the cell that cancelled its nfets' leakage with its pfets'. The rows at tt and ss_cold and the offset
at ss_cold (R5) on this cell are the whole sign-off run's.

## Benches: source impedance, wire loads and the crossings (R29, R24)

**The bench clock and trim pins.** The specification asks that benches feed signals and clocks through a real
source impedance with real edges. Every transient bench (benches/fixture.inc) and the trim search's own decks
(cold and warm readings) now drive CLK from a 0/1 pulse with 2 ns edges, scaled by the supply during its ramp and
high for duty/f_clk between the 50% points (duty 0.5 unless a row sets it), through 1 kOhm, a logic driver's
output resistance; T0..T5 follow the supply through 10 kOhm each, a register's weak output and its wire. The CLK
pin loads two small gates, so 1 kOhm adds picoseconds; what matters is the 2 ns edge, ten times the old ideal
0.2 ns. The warm trim readings keep their phase: each state is taken a quarter period before a CLK fall, on a
whole clock period, and the warm clock starts high and falls a quarter period in, 2 ns edges included.

**The hold is watched in every transient bench (R24).** Each deck saves v(hold) and v(clk); the post script
(and the trim search for each reading) refuses its figure when HOLD rises above VDD/2 anywhere from one clock
period after the supply ramp to the end of the run, and refuses to judge when CLK has no edge for a whole clock
period there. At tt the new sources moved little (`signoff sim signoff/tunref.toml BENCH --corner tt`, this
branch, wire loads included): `ripple` 0.0047 mV and residual 17.72 uV (0.0357 mV and 16.9 uV in the datasheet's
CI run of commit 5c326bf), `startup` 60.22 us (50.11 us there: NT's release slipped by one notch edge), `offset`
nominal 15.72 uV; and (`signoff sim signoff/tunref.toml step startup_vos idd line --corner tt -j 2`) overshoot
0.01%, startup_vos 60.33 us, idd 27.755 uA, line 0.0149 mV: every row met, HOLD low in all. The trim search at tt (`signoff sim signoff/tunref.toml
trim --corner tt --samples 0`) kept code 32 as before, inaccuracy 0.2524% and drift 26.46 ppm/C (0.2496% and 26.29
in the CI run of commit 5c326bf), its warm readings clean of flips and of the hold (109 s of ngspice analysis).

**A chop toggle went missing with 2 ns edges.** `signoff sim signoff/tunref.toml offset --corner tt --samples 12`
met its row in every sample (1.40 to 42.56 uV) and HOLD stayed low, but in sample 12 PH1 made one gap of 10.02 us
instead of 5 us at 72.5 us: the divider missed one toggle, as in the table of "What flipped the latch" (there with
trapezoidal integration; here with Gear). Samples 1 to 11 and the nominal run toggled every 5 us. The flip fell
before the offset's window, so the figure stands; the post scripts check PH1's toggling only inside their
windows, so a flip there would void a figure but a flip before it shows only as a phase slip. The flip is
numeric: the same deck rerun by hand in a copy of the run folder (its .spiceinit) flipped at the same 72.5 us
(62 s of CPU), and with trtol 7 instead of the product's 20 it toggled every 5 us throughout (73 s; scratch decks
from sample 12's run.sp, one line changed). The clock generator was not changed here (not this block's); its
fight-free latches, or trtol 7 on the benches that must not flip, stay with its owner.

**Wire loads on the follower and the bias cell.** tunref_out and tunref_bias are still schematics, so each now
carries an estimated wire load to VSS: 50 fF on each port net and 20 fF on each net inside the cell. Basis: the
drawn core's extracted internal nets read 18 to 48 fF (median 24 fF) and its port nets 12 to 17 fF inside the cell
alone; the drawn OTA's port nets 46 to 115 fF (`signoff extract signoff/tunref_core.toml tunref_core`,
`signoff extract signoff/tunref_ota.toml tunref_ota`); a port net also runs to the next cell, about 300 um at
~0.1 fF/um. The clock generator, notch and trim cell are other blocks' and carry none yet.

**The crossings (`make crossings`).** The specification's crossings had never been run. crossings/
tunref_crossings.toml (outside signoff/, which CI runs whole) holds five: ss -40 C 1.7 V res/cap low; ff 125 C
1.7 V res/cap low and high; tt -40 C 1.8 V res/cap low; ff 125 C 1.9 V res/cap high; the short benches (ripple at
CLK duty 40, 50 and 60%, startup, offset nominal, line, idd, loop, load) with the same limits, judged by
`signoff run --only spec`; tunref/crosstable.py writes doc/crossings.md from its results. What it found is in
that table; the ripple rows, from the first run on this branch:

| crossing | duty 40% | duty 50% | duty 60% |
|---|---|---|---|
| ss, -40 C, 1.7 V, res/cap low | HOLD fired 41 times (first at 42.0 us) | 82 times (42.5 us) | 41 times (45.0 us) |
| ff, 125 C, 1.7 V, res/cap low | 44 times (27.3 us) | met, 0.0269 mV, 34.4 uV | 43 times (30.5 us) |
| ff, 125 C, 1.7 V, res/cap high | met, 0.0253 mV, 24.5 uV | met, 0.0308 mV, 18.9 uV | met, 0.0295 mV, 14.4 uV |
| tt, -40 C, 1.8 V, res/cap low | 41 times (42.1 us) | met, 0.0145 mV, 30.9 uV | 41 times (40.1 us) |
| ff, 125 C, 1.9 V, res/cap high | met, 0.0080 mV, 15.9 uV | met, 0.0080 mV, 13.2 uV | met, 0.0081 mV, 10.4 uV |

Cause: the missing-clock detector's delay is an R C of a res_high_po and a MOS capacitor; with res and cap low
it falls below CLK's longer half at 40/60% (3 us) at three crossings, and below the 2.5 us half itself at ss
cold, so HOLD rises before each such edge and dumps the clamp's charge on release (review R24). With the hold
check the benches refuse those figures; read from the same runs' waveforms (a scratch script over ripple.dat, not
a bench figure) the ripple would have been 0.64 / 50.2 / 0.44 mV at ss cold (duty 40 / 50 / 60%), 0.038 / 0.35
mV at ff 1.7 V res low (40 / 60%) and 0.67 / 6.39 mV at tt cold (40 / 60%), and the residual 256 to 533 uV
against 60 uV.
At ss cold every transient bench (startup, offset, line, idd) refused its figure for the same reason. A new
case: at tt, -40 C, res/cap low the line bench's supply step from 1.7 to 1.9 V in 10 us fired HOLD 4 times
(from 242.4 us, about 50 ns before each CLK edge during the step), with a 50/50 clock. The frozen benches met
everywhere (phase margin 88.07 to 88.45 deg, load 4.91 to 8.31 uA); startup 40.2 to 70.1 us, offset nominal
0.2 to 23.7 uV, line 0.029 to 0.030 mV and idd 27.4 to 40.3 uA where the hold stayed low. Fix: not in the
benches; the clock generator's detector must be sized so that its shortest delay at every crossing exceeds the
longest half period of CLK's accepted range by 30% (R24; the clock generator's own bench `clkdet` is to join
the crossings configuration). signoff/tunref_cross.toml holds the failing case (ripple and its residual at ss,
-40 C, 1.7 V, res/cap low, duty 40/50/60%) as rows CI can run once the clock generator is mended.

## The missing-clock hold against CLK's range (R24)

**The detector fired while CLK ran.** The hold's delay t_d was an R·C of about 3 us against CLK's 2.5 us half
period, and nothing bounded CLK's frequency or duty. The clkdet bench (below) with that detector read t_d 3.07 /
3.34 / 2.87 us at tt / ss_cold / ff_hot but 2.47 us at ss, -40 C, 1.7 V with res and cap low, and 2.55 to 2.64 us
at the other low-res crossings, so HOLD rose 7 to 24 times in 80 us of CLK at 180 and 220 kHz with 40% and 60%
duty (`signoff sim /tmp/hclk_x/x.toml clkdet --corner C`, a scratch configuration of the bench with the crossings
added, the deck's first version, before the change). Cause: res_high_po and the lvt gate oxide do not track, so t_d spreads 1.57:1 over the
corners and crossings (2.47 to 3.86 us), and the design was centred on 200 kHz at 50% duty. Fix: CLK's accepted
range is stated as 180 to 220 kHz at 40 to 60% duty (longest half 0.6 / 180 kHz = 3.33 us), and R_r and C are
sized so that the least delay is at least 1.3 x 3.33 = 4.34 us: R_r from l = 2850 to 3600 um and C from a 14 x 14
to a 17 x 17 um lvt gate (x 1.86). NT now gates HOLD itself (a NOR) instead of pulling the threshold to 0, since a
ramp at 0 V against a threshold at 0 V left HOLD high through the supply ramp until CLK's first edge.

**A longer delay integrates more of the stopped chop state.** With the hold as a level, the window that was
running keeps integrating the OTA's chopped offset current in one state from CLK's last edge until HOLD, t_d less
the 2.5 us half; the previous runs gave 0.34 to 0.71% of VREF at t_d ~3 us and 2.7 to 4.8% at 10 us, so 4.6 to
7.2 us would miss the 1% row. Fix: the running window is discarded instead of resumed. HOLD now comes from a
flip-flop H (as T: set at once by the detector, cleared only at a notch edge after the detector has fallen),
NA and NB keep their state, and the notch opens only its OUT-side switches while HOLD is high and clamps IN, with
the integrating Cs still on it, to VCL, a unity-gain buffer of OUT (lvt pfet pair, ~1.2 uA tail). So Ch holds VG,
the integrating Cs is reset to a copy of VG, and at the notch edge after CLK's return it shares only that copy
with Ch while the other Cs, which held VG, starts a whole window. What remains is VCL - VG: the OTA's held offset
current through the buffer's ~60 kOhm output, about 27 mV (inferred from the restart step below, not probed), and (Cs / (Cs + Ch)) of it on VG at the restart, which
the next window takes back. The clamp level follows VG at every corner (the old 0.4 VDD divider was 150 mV above
VG at ss_cold and 116 mV below at ff_hot). 37 devices more in the two cells; idd at tt 28.77 uA (`signoff sim
signoff/tunref.toml idd --corner tt`, against 27.76 uA in the CI run of commit db6e87d).

**The noclk bench read a vector that no longer exists.** Since HOLD became a pin of the probe wiring, the deck's
`v(xpos.hold)` is no node, and ngspice stopped at `wrdata` after the whole transient ("no such vector
xpos.hold"): the bench gave no figure at any corner. Fix: the deck saves the pins `holdp` and `holdn`. The stop is
now 60 us instead of 200 us (CLK back at 261 and 262.5 us, run to 380 us), with the settle window from 100 us
after the return only; the hold's droop shows in dev_max_pct, which covers the stop. The shorter stop is a cost
cut, not a looser test of the hold: VREF moved less than 0.03 mV over the 60 us at tt and ff_hot (the runs below),
so a 200 us stop at that rate would add about 0.1 mV, against the 12.5 mV of the 1% row; what a stop of more than
60 us does is not simulated, and the datasheet says so. `tunref/noclkpost.py`
refuses its figures when HOLD rises outside a copy's stop, or is still high 13 us after CLK's return. Its first
run at ss_cold refused them: HOLD pulsed for 190 ns at 5.0 us, a CLK edge in the supply ramp (VDD 0.85 V), where
H's power-up state passed to HOLD before the start-up flag NT was up to mask it. The check now starts at the end of
the supply ramp (t_ramp), where HOLD means something; the pulse itself is not removed (no power-on reset here).

Figures of this design (commit e77da5e and the next, schematic clock generator and notch; `signoff sim
signoff/tunref.toml BENCH --corner C` unless said otherwise; the host was shared with other runs, so CPU times
read high):

| bench | corner | figures |
|---|---|---|
| clkdet | tt / ss_cold / ff_hot | delay_us 5.673 / 6.168 / 5.328, false_holds 0, ph1_missed 0 |
| clkdet (scratch `/tmp/hclk_x/x.toml`) | ss -40 C 1.7 V res/cap low | delay_us 4.573, false_holds 0 |
| same | ff 125 C 1.7 V res/cap low; high | 5.298; 7.163, false_holds 0 |
| same | tt -40 C 1.8 V res/cap low | 4.711, false_holds 0 |
| same | ff -40 C 1.7 V low; ss 125 C 1.7 V low | 4.891; 4.868, false_holds 0 |
| noclk | tt | dev_max_pct 0.396, settle_dev_pct 0.0013 (hold 5.55 us after CLK's last edge; 736 s of analysis) |
| noclk | ff_hot | dev_max_pct 0.520, settle_dev_pct 0.0013 (773 s of analysis) |
| noclk | ss_cold | dev_max_pct 0.355, settle_dev_pct 0.0003 (after the change below; the run before it gave the same from its waveform) |
| ripple | tt | vref_pp_mv 0.0058, residual_3sigma_uv 21.0 (the previous cells in the same tree: 0.0219, 17.8) |
| ripple | ss_cold | vref_pp_mv 0.0328, residual_3sigma_uv 20.6 (the previous cells in the same tree: 0.0129, 34.6) |
| ripple | ff_hot | vref_pp_mv 0.0233, residual_3sigma_uv 10.3 |
| idd | tt | idd_ua 28.77 |

VREF holds within 0.03 mV through the stop at tt and ff_hot; the deviation is the step at the restart (+4.55 /
-4.93 mV at tt, +4.19 / -6.41 mV at ff_hot for the +10 / -10 mV copies), gone to 0.7 mV one window later. HOLD
falls at the first notch edge after CLK's return, within two CLK periods of it; which CLK fall that is depends on
the chop state at the stop, so it varies by one CLK period from part to part (clkdet's release figures, 7.5 us
stopped LOW and 10.0 us stopped HIGH, are those of one chop state at the stop). The fault `missing_clock_hold_off`
(the divider's top resistor at half length, VTH = 2/3 VDD) gave delay_us 3.373 at tt against the row's 4.34, in a
patched copy of the tree. In clkdet, with CLK's 2 ns edges through 1 kOhm and Gear at trtol 7, no latch flipped:
every CLK rise toggled PH1 at all nine corners.

**The chopper's start-up flip-flop flipped at a crossing (R16).** `ripple` at ss, -40 C, 1.7 V, res and cap low
with a 40/60 CLK (the fixture's pulse at 40% duty in a scratch copy, 0.2 ns edges, the product's trtol 20) read
50.4 mV peak to peak: HOLD stayed low, but T went from 0 to 1.59 V in one 3.1 ns time step across the CLK rise at
223.0 us, with NT at 0 V, so NA and NB were both high until the next notch edge (230 us) and VREF moved +28.6 and
-22 mV. The same deck at trtol 7 kept T low and read 0.0449 mV: the numeric latch flip of "What flipped the latch",
in T's slave, not a circuit race. Not mended here: the fight-free latches stay pending. At the same crossing with
CLK at 50%, trtol 20, `ripple` read 0.0437 mV and a residual of 157 uV; the cells before this change, with the
detector made inert (ramp resistors x 10) so that HOLD could not fire, read 0.0074 mV and 127 uV there (scratch
configuration `/tmp/hclk_x/xr.toml`), so the residual row's 60 uV is missed at this crossing by the loop as a whole,
and not by the hold; with CLK at 40% and trtol 7 it read 61.3 uV.

**The hold flip-flop flipped numerically at a crossing.** `noclk` at ss, -40 C, 1.7 V, res and cap low (scratch
configuration `/tmp/hclk_x/xn.toml`, trtol 7, two copies) gave no figure: HOLD rose at 137.501 and 157.501 us in
both copies, each within one 1.2 ns time step after a CLK rise, and fell at the next notch edge, so each copy lost
a window and VREF moved 4.2 mV. A one-copy deck of the same circuit to 162 us (its own time steps) kept H, hr and
the comparator's output quiet throughout, with NT low from 37.1 us: the static H latch settled in its other state
during a step, as T did in "The chopper's start-up flip-flop flipped at a crossing", and not on a detector event.
At ff, 125 C, 1.7 V, res and cap high (the longest delay, 7.16 us) the same deck read dev_max_pct 0.535 and
settle_dev_pct 0.0011. Not mended here. H needs no regeneration: it can be a capacitor node, set through a pfet
while the detector's output is high and cleared through an nfet stack while CLK is low with C high (the first half
of a window) and the detector low, or while NT is high; refreshed every window, it has no second state to settle
in, and NT would also clear the 190 ns HOLD pulse of the supply ramp.

## Numeric latch flips with the real clock source (R16, R29)

**Simulate at trtol 7, since at 20 the clock generator's static latches flip numerically.** With CLK through
1 kOhm and 2 ns edges, `signoff sim signoff/tunref.toml offset --corner tt --samples 12` at trtol 20 missed one chop
toggle in one of the twelve samples (sample 12 at 72.5 us, before the window), and the same deck at trtol 7 ran
clean ("Benches: source impedance, wire loads and the crossings"). The edge is not the cause: with CLK from the
kit's `sky130_fd_sc_hd__clkbuf_2` (fed by the same pulse, in a scratch copy with the kit's standard-cell netlist
included) the same command missed one toggle in sample 1 (PH1 rises at 67.52 and then 82.52 us), and with the old
0.2 ns ideal edges at ss, -40 C, 1.7 V, res and cap low, 40% duty, T was set in one 3.1 ns time step across a CLK
rise (50.4 mV of ripple; clean at trtol 7; "The missing-clock hold against CLK's range"). Each case is a static
latch that Newton settles on its other solution when one accepted step spans an internal edge, which a laxer
truncation-error tolerance allows more often. So every configuration now runs Gear at trtol 7, ngspice's default:
`ripple` at tt took 135.6 s of analysis against 71.6 s at trtol 20 (`signoff sim ... ripple --corner tt`, the two
tolerances side by side on the tree of commit 4396e8c), and read 0.0205 mV and 14.8 uV against 0.0339 mV and 18.6 uV.
trtol 7 is not a proof: the hold flip-flop H still set itself in one 1.2 ns step at trtol 7 in the two-copy
`noclk` deck at ss, -40 C, 1.7 V, res and cap low. The cure in the circuit, state that has no second stable solution
(H and T as refreshed charge nodes, C and N as fight-free latches), stays pending (`tunref-fight-free-latches`).

## The hold and start-up states as charge (R16, R24)

**A bistable state that only needs to remember one bit between two clock events can settle on its other solution
in one time step; H and T now have no other solution.** The hold flip-flop H set itself twice within one 1.2 ns
step after a CLK rise in the two-copy `noclk` deck at ss, -40 C, 1.7 V, res and cap low, at trtol 7 ("The hold
flip-flop flipped numerically at a crossing"), and T did so at trtol 20 in `ripple` with a 40% CLK. Cause: both
were static master-slave flip-flops with feedback, so a step that spans an edge lets Newton land on the other
stable state. Fix: H and T are charge nodes (hq, tq) with a 4 um2 MOS cap, no feedback. H is pulled up through an
L=1 pfet while the detector's hr is high, and down through a four-nfet stack during CLK low with C high (the first
half of a window) when hr is low now and was low through the CLK-high half before it (hk, a clocked inverter of hr
on f2, held as charge through CLK's low half), or through an nfet while NT is high. T likewise: up while NT is
high, down in the same half window when NT is low now and was low in the CLK-high half before (tk). The sampled
enable keeps the old timing: a CLK that comes back with a falling notch edge after a stop HIGH does not release H
at once (hr falls about 0.1 us after that edge), but at the next notch edge, as the old flip-flop did; and NT
falling inside the clearing half does not clear T part way through a window. Set and clear are never on together
(hr against hrb, NT against ntb in the stacks). Leak (a scratch deck, one operating point at ff, 125 C, 1.9 V):
an off pfet W 0.42 leaks 0.04 uA at L 0.15 and 0.013 nA at L 1, an off nfet W 0.42 0.078 nA at L 0.15 and 0.027 nA
at L 1 (drain at 1.9 V, source and body at 0; a second scratch deck on the kit's ff models at 125 C),
so every device that holds a floating node off is L=1 where it pulls against the state kept; a high hq or tq
(~37 fF) loses under 0.1 V in the longest float, about 12 us from the detector's or NT's fall to the clearing notch
edge, and a low one is kept low by its nfets' own leak. In clkdet at ff_hot (a scratch bench of the same deck that
saves the internal nodes, `signoff sim /tmp/clk2_x/x.toml clkint --corner ff_hot`) hq floated high from 120.0 to
129.6 us at 1.886 to 1.936 V and low at -0.031 to 0.030 V (clock coupling), and tq low at -0.033 to 0.026 V.
30 devices replace 49; the wire-load estimates cover the new nets (2 fF each).

Runs on commit 946fc67 (`signoff sim signoff/tunref.toml BENCH --corner C`; the crossing ss, -40 C, 1.7 V, res
and cap low through a scratch configuration `/tmp/clk2_x/x.toml` that includes `signoff/tunref.toml` and adds that
corner as `x_ss_cold_low`, `signoff sim /tmp/clk2_x/x.toml BENCH --corner x_ss_cold_low`); the host was shared:

| bench | corner | figures | before (design notes above) |
|---|---|---|---|
| clkdet | tt | delay_us 5.6875, false_holds 0, ph1_missed 0, release low / high 7.504 / 10.004 us | 5.673 |
| clkdet | ss_cold | delay_us 6.163, false_holds 0, ph1_missed 0, release 7.505 / 10.005 us | 6.168 |
| clkdet | ff_hot | delay_us 5.3324, false_holds 0, ph1_missed 0, release 7.503 / 10.003 us | 5.328 |
| clkdet | x_ss_cold_low | delay_us 4.5748, false_holds 0, ph1_missed 0, release 7.505 / 10.005 us | 4.573 |
| noclk | tt | dev_max_pct 0.3959, settle_dev_pct 0.0008 (851 s wall) | 0.396, 0.0013 |
| noclk | x_ss_cold_low | dev_max_pct 0.3891, settle_dev_pct 0.0019, HOLD only in each stop and in the supply ramp (868 s wall) | refused: H set twice while CLK ran |
| startup | tt | t_settle_us 60.15 | 60.17 (the tree before, commit ef70bcf, same command) |
| startup | ss_cold | t_settle_us 100.39 | 100.39 (commit ef70bcf, same command) |
| ripple | tt | vref_pp_mv 0.014, residual_3sigma_uv 15.66 | 0.0205, 14.8 (commit 4396e8c) |
| ripple `--at duty=0.4` | x_ss_cold_low | vref_pp_mv 0.0046, residual_3sigma_uv 65.076, HOLD low from the supply ramp on | 0.0249 mV, 64.759 uV (commit ef70bcf, same command) |

The fault `missing_clock_hold_off` still applies with `patch -p1 -F0` (offset -14 lines) and gave delay_us 3.3781
at tt against the row's 4.34 (missed) in a patched copy of the tree (`signoff sim signoff/tunref.toml clkdet
--corner tt` in that copy). Open: the residual row's 60 uV is missed at this crossing with a 40% CLK by the loop as
a whole, by the same amount on the tree before this change; HOLD still pulses for about
0.1 us at 6.2 us in the supply ramp at ss, -40 C (in `noclk` and `ripple` at the crossing), where NT is evidently
not yet high, so neither H's clear by NT nor HOLD's NAND with NT masks it; C and N are still static latches.

## The residual of a 3-sigma offset at the res and cap low crossings (R29)

**Keep the OTA's output swing inside its current-source range at every crossing.** With 10 mV inside the choppers
the OTA's output OTO, the integrating Cs's node, ramps at gm Vos / Cs (0.083 V/us at ss, -40 C, 1.7 V and at ff,
125 C, 1.7 V, res and cap low) from VG at the window's start, and so swings about 0.42 V peak to peak, split
around VG by CLK's duty (the window starts duty x 5 us after a chopper edge). At ss -40 C the OTA stays linear
within about 6% only down to 0.46 V, 50 mV below VG (0.51 V): at 60% duty OTO reached 0.303 V, the nfet cascode left
saturation (16 mV across it), the sink fell to 63% and took about 2 us to recover. At ff 125 C 1.7 V the edge is
at the top, about 1.05 V, 165 mV above VG, where the pfet cascode leaves saturation. The lost charge is made up by
a DC input error: residual_3sigma 352 uV at ss -40 C with 60% duty, 78.5 uV at ff 125 C 1.7 V with 40% duty. The
error is even-order (-352 uV with +10 mV, -77 uV with -10 mV at that crossing and duty). res and cap low make the
swing 1.32 times the nominal one (res_high_po 277 against 325 ohm/sq, MIM 1.78 against 2.0 fF/um2), and the sign-off
corners do not show it: ss_cold has res and cap high, and ff_hot runs at 1.9 V. Ruled out by one-factor runs on
scratch copies of commit ef70bcf (`signoff sim crossings/tunref_crossings.toml ripple --corner C --at duty=D` and
scratch configurations beside it): numerics (trtol 3: 357.4 uV against 352.2), the post script's window (the four
period means agree within 0.5 uV), and injection into unequal source impedances at SA and SB (an ideal 10 kOhm in
series with SA moved the residual with no offset from 36.0 to 36.2 uV). A second, duty-free part of about 36 uV
remains with no offset at all at ss -40 C 1.7 V res and cap low (33.0 uV with the schematic OTA and chopper; the
offset bench reads 36.0 uV there): OTO steps about 1 mV (about 2.7 fC into Cs) within 0.4 us of each chopper edge
while the OTA's mirror chopper nodes ring; its source is not isolated.

A first attempt, not taken into the product: Cs1 and Cs2 from 3 to 6 pF and Ch from 15 to 18 pF (MIM 15,000 um2 of
the 30,000 budget) halve the swing. On a scratch copy: 43.3 uV at ss -40 C 60% duty (36.0 of it the duty-free
part), 31.5 uV at 40%, 1.5 uV at ff 125 C 1.7 V 40% and 8.7 uV at 60%; start-up at ss -40 C 77.6 us against 70.1;
phase margin 88.96 deg, the slow root of the sampled loop 0.527 against 0.365 at that crossing, and by the loop model
0.73 against 0.62 at ff_hot_hi. Not run with it: tt -40 C (60.8 uV today at 60% duty), the nominal corners, the
mismatch samples and the trim search, whose readings need the loop to settle within 0.1 mV between two windows, so a
slower loop must be checked there first. The margin is thin while the duty-free 36 uV stays; the other way is to
move VG further from the OTA's lower edge at ss_cold (50 mV there against the 100 mV that design review R14 asks,
`tunref-vg-window`). In those runs the chopper still missed a toggle at trtol 7 three times (ff 125 C 1.7 V 60% at
132.5 us, ss -40 C 50% at 72.5 us, tt -40 C 50% at 82.5 us, each before the window; the divider's latches,
`tunref-fight-free-latches`).

## CI after the hold against CLK's range

**Aim a fault at a bench that turns the fault into a failing figure, not a refusal.** The clean-clone `.ci/run` of
commit ea9a73f met every row (spec 20 of 20) but caught only 3 of 5 faults, since signoff counts a bench that
refuses its figure as an error, not as a catch. `input_chopper_held` now drives VREF to 1.554 V at tt in the ripple
bench, outside its alive window (R8), so the ripple bench refused at tt and ff_hot; the fault now fails the startup
row, whose bench gives the end of its final window (250 us against 200) at every corner (`signoff sim
signoff/tunref.toml startup --corner tt,ss_cold,ff_hot` on a patched copy). `missing_clock_hold_off` (VTH at 2/3 VDD)
shortened the delay to 3.15 us at ff_hot, where HOLD then also fired while CLK ran, and the clkdet post script
refused its delay for that; it now prints the delay measured at the two stops whatever happens while CLK runs (the
`false_holds` row judges that) and refuses only when the chopper missed a toggle, so the fault reads 3.38 / 3.78 /
3.15 us against 4.34 at tt / ss_cold / ff_hot (a patched copy, `signoff sim ... clkdet`). The same run failed the
crossings' configuration on a pending row under which nothing failed any more (the residual at tt, -40 C, res and
cap low, 57.6 uV since H and T became charge nodes; the row stays, the pending line went), and the CPU table on the
clkdet deck, which lacked `rusage time`.
