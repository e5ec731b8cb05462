# TUNREF review table

One line for each finding of the plan's design review (R1 to R13) and of the second review of the plan, with the
test or run in this project that answers it, or the issue that will. Figures name their run:
`signoff sim signoff/tunref.toml BENCH --corner C [--samples 0]` on the schematic, unless said otherwise; "CI" is
the `signoff run signoff/tunref.toml` of `make test`. The transient figures at ss_cold and ff_hot (R1, R2, R4,
R10, R11) come from runs with the final bench settings (Gear, 0.2 ns clock edges, time-step guards), as do those
of R10 and R11 at tt; those at tt in R1 and R2 come from runs before those settings (trapezoidal rule, 2 ns
edges); the benches without
a clock (`ladder`, `bow`, `vgwin`) do not depend on them.

| id | answer in the design | test or run | result |
|---|---|---|---|
| R1 | Hold capacitor Ch (17.5 pF) at VG; each Cs (4 pF) integrates one period, then joins Ch: one loop state | `tunref/zloop.py` (both roots of the sampled loop, called by the `loop` bench's post script); `step` bench prints the alternating part of successive period averages | `loop`: slow and fast roots 0.50 / -0.37 at tt, 0.62 / -0.30 at ss_cold, 0.45 / -0.41 at ff_hot (state 1), all inside the unit circle; `step`: alternating part of successive period averages 0.060 mV at tt, 0.034 at ss_cold, 0.084 at ff_hot after a 1 mV step (VREF change 12.0 mV) |
| R2 | NT closes all notch switches while the start-up acts and until a notch edge after it falls | `startup` bench, all nodes from 0 (uic), no .ic on VG or the capacitors | `startup` (product and +-10 mV offset copies, the latest of the three): 50.4 us at tt, 54.9 us at ss_cold, 40.3 us at ff_hot, against 200 us |
| R3 | Missing-clock detector in the clock generator | built as R20's second choice, the hold: a detector of CLK's halves opens every notch switch when CLK has made no edge for ~3 us (`tunref_clkgen`, `tunref_notch`) | closed by R20's rows: `noclk_dev` and `noclk_settle` at every corner |
| R4 | Start-up budgeted at ss_cold; the continuous NT loop during start-up | `startup` at ss_cold and ff_hot | 54.9 us at ss_cold and 40.3 us at ff_hot against 200 us (margin 145 us at the worst corner); the corners step repeats it with mismatch |
| R5 | Replica of the tree's on-path resistance in series with SA | `offset` at codes 0, 32, 63 at ss_cold (`--at code=0,32,63`) | 12 to 19 uV (table below) |
| R6 | pfet_01v8_lvt follower; VG window at each corner | `vgwin` bench: VG against the OTA's output range (output resistance at least 0.5 Gohm) | VG inside at all three corners; 26 mV margin at ff_hot (table below) |
| R7 | Mirror devices in strong inversion, >= 25 um², and a mirror chopper (second review, case 2) | `offset` over the 30 mismatch samples at tt (CI) | see the README's results |
| R8 | Every bench proves the reference alive (VREF within 3% of 1.25 V, chopper toggling); the trim search refuses flat or garbled sweeps; the startup bench gives a reference that did not start the end of its final window (300 us) as a lower bound | fault `reference_dead` (the IBP sink turned off: a reference that never starts) against the `startup` row; pytest's garbled sweeps in `tests/test_trim.py` | pytest green; on a patched copy (`signoff sim ... startup --corner tt`) VREF 0.3 mV in all three copies, 300 us against 200 us; the `idd` bench refuses its figure for it (an error, which signoff does not count as a catch, so the fault is aimed at `startup`) |
| R9 | Zero TC near 40 C; trim target 1.250 V plus the bow's 27 C offset, a constant derived in `tunref/trim.py` | `bow` bench (the derivation: bow 4.06 mV at tt, peak 39.2 C, VREF(27 C) 1.94 mV above the centre at all three corners); `trim` bench (inaccuracy at every corner, and each mismatch sample at tt) | see the README's results |
| R10 | 10 mV (3 sigma) offset inside the choppers in `ripple` (every corner) and `startup`; project goal `ripple.residual_3sigma_uv` <= 60 uV, which signoff run cannot bind (pending, 'tool:'), so `make goalcheck` bounds it from the ripple runs | fault `input_chopper_held` against the `startup` row; `ripple` and `make goalcheck` at every corner | `ripple` with 10 mV inside the choppers: 0.0037 / 0.0068 / 0.0081 mV, residual 9.501 / 18.853 / 28.806 uV at tt / ss_cold / ff_hot; chopper held (patched copy, `startup` at tt): VREF 1.165 / 1.196 / 1.147 V over the final window, 300 us against 200 us |
| R11 | Ch holds VG through every swap | `ripple` peak to peak over whole periods, swap instants included; fault `notch_switches_closed` against the `ripple` row | as R10: 0.0037 to 0.0081 mV peak to peak at the three corners, swaps included |
| R12 | Taps graded for +-0.25 LSB; the search confirms the chosen code and its neighbour towards the error | `ladder` bench (all 64 codes at tt, ideal amplifier); pytest cases | INL 0.197 LSB, DNL 0.362 LSB |
| R13 | Six temperatures in the trim sweep, short windows (250 ns step, 250 to 475 us transients), one thread a run; the offset bench one copy (the R10 residual moved to the ripple bench); the two faults that leave VREF off its value aimed at the `startup` row (3 runs) rather than the offset row (30 samples) | the CI log's wall time for `signoff run`, in the README | over budget: the CI run of commit e2eb4c0 (clean clone, 8 cores) took 4173 s for `signoff run` (spec 3219 s, faults 954 s), and that of commit 795652b 5272 s (spec 4099 s, faults 1173 s; the nominal corners' trim runs started last), against 60 minutes; the trim bench's 23 runs of 9 transients each take most of it; the time-step guards double a trim transient's time points and add 42% to its time (one deck of the CI trim run at tt, code 32, 27 C, run alone with and without the guards: 11593 points in 72.5 s, 5796 in 51.1 s). Open |

## R6: VG window (bench `vgwin`)

The OTA's output range is the span of output voltage around VG over which its output resistance stays at or
above 0.5 Gohm (DC gain at least 80 dB with its ~20 uS of gm), from a 1 ms ramp of the OTA's output with the loop
opened at VG (`signoff sim signoff/tunref.toml vgwin --corner C`, schematic, code 32).

| corner | VG (V) | OTA output range (V) | margin below (mV) | margin above (mV) | output conductance at VG (nS) |
|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | 0.653 | 0.520 to 1.070 | 133 | 417 | 0.29 |
| ss_cold (1.7 V, -40 C) | 0.497 | 0.397 to 1.143 | 101 | 646 | -0.02 |
| ff_hot (1.9 V, 125 C) | 0.817 | 0.792 to 0.897 | 26 | 80 | 1.59 |

VG lies inside the range at all three corners. At ff_hot the range is narrow: at 125 C the lvt input pair's and
the lvt cascodes' output resistance limit the fold side, and the OTA's gain at VG is about 83 dB against the
90 dB it aims at (noted in `tunref_ota`); VG then has 26 mV to the range's lower edge. The corners step
(mismatch and temperature at the corners) has to widen it.

## R12: ladder linearity (bench `ladder`, tt)

`signoff sim signoff/tunref.toml ladder --corner tt`: the core and the trim cell with an ideal amplifier, one code
every 10 us, VREF read at 0.9 of each code's time (settled to 0.016 mV). VREF runs from 1.2131 V (code 0) through
1.2515 V (code 32) to 1.2890 V (code 63); the least-squares step is 1.2021 mV, the largest deviation from that
line 0.197 LSB (against the +-0.25 LSB grading aim) and the largest step error 0.362 LSB.

## R5: offset at the ends of the trim range (bench `offset`, ss_cold)

`signoff sim signoff/tunref.toml offset --corner ss_cold --at code=0,32,63 --samples 0` (schematic, no mismatch
sample, trapezoidal integration: run before the change to Gear):

| code | residual offset (uV) | with a 10 mV offset inside the choppers (uV) |
|---|---|---|
| 0 | 19.3 | 32.9 |
| 32 | 15.6 | 16.8 |
| 63 | 12.4 | 17.9 |

All below the 60 uV row at the corner where the tree's switches are slowest; the residual grows towards code 0,
where SB's tap sits lowest in the string.

## Review of the first cut (R14 to R23): the corners step

One line for each finding of the review of the first cut, with the test or run that answers it. "CI" is the
`signoff run signoff/tunref.toml` of `make test` in the CI run named in the README.

| id | answer in the design | test or run | result |
|---|---|---|---|
| R14 | OTA: wide cascodes (pfet 64/8, nfet 32/8), an input-pair cascode, bias and tail units at 8/2, MNB3 retuned; follower W 14 to lift VG (design notes, "The OTA's output range") | `vgwin --corner C --at vdd=1.7,1.9`; `line` at every corner | `line` met at every corner (CI); VG's margin to the output range: 168 / 442, 107 / 693, 156 / 84 mV below / above at tt, ss_cold, ff_hot at 1.7 V and 128 / 632, 77 / 883, 103 / 267 mV at 1.9 V (`signoff sim signoff/tunref.toml vgwin --corner C --at vdd=1.7,1.9`, schematic cells, with the OTA's circuit as committed and before its layout): 77 and 84 mV miss the 100 mV aim after three recorded attempts. Open: pending `tunref-vg-window` |
| R15 | CPU budget 150 CPU-minutes after step 2, 180 after step 3: trim readings warm-started from the state before with the change predicted by the frozen loop's operating points, four temperatures (the bow's single peak at 30 C, `bow` at every corner), deck windows of 4 periods from 200 us instead of 10 from 200 us and runs of 245 to 365 us instead of 305 to 475, `trtol` 20, the offset bench one copy, faults on one-copy benches where a figure can fail (the startup bench split into the product's copy, on which `reference_dead` runs, and `startup_vos` with the offset copies) | the CI log's CPU time of `make test` and its table per bench (README) | open: 153, 190 and 177 CPU-minutes for `make test` with step 3 in three CI runs of the same benches and product code (commits 5c326bf, 230f969, 6341bf4; 8 cores, 1341 to 1630 s), so not reliably within 180 (pending `tunref-cpu-budget`); ngspice's device bypass cut an offset deck by 24% but put numeric noise on the ripple and broke the trim's operating point, not taken (design notes); before/after below |
| R16 | The flip is numeric (design notes, "What flipped the latch"): six samples that flipped ran clean with Gear, 0.2 ns edges and no guards; fight-free C2MOS latches flipped too without guards | that table (scratch runs of the old trim deck); every bench and the trim search without guards (CI) | guards out of every bench and the trim search; fight-free latches not taken: open, pending `tunref-fight-free-latches` |
| R17 | The pnp units set the tilt (the kit ties each unit's XTI to its Is mismatch): Q1 4 units and Q2 36 instead of 1 and 8; trim target 1.250 V + 2.68 mV | `tilt` bench (core and trim cell, ideal amplifier, 20 samples) with one class of mismatch off at a time (scratch); table below | rms tilt at -40 / 125 C 0.73 / 1.37 mV before, 0.42 / 0.80 mV after; the accuracy row over 20 samples in CI |
| R18 | A `load` bench (step 3): the largest DC load from VREF to ground with VREF within 0.1% of its unloaded value, from two operating points of the frozen loop in both chopper states; a row of the project's own (`load`, at least 3 uA, every corner) holds the range the datasheet states | `load` at every corner (CI); one chopped transient at tt with 5.0, 5.7 and 6.0 uA loads (scratch, benches/load.sp's comments) | row met at every corner: 5.867 / 3.536 / 9.749 uA at tt / ss_cold / ff_hot (CI run of commit 5c326bf); at the limit the follower is off (a scratch copy of the deck with an ammeter); the chopped transient held 5.7 uA within 0.22 mV and lost 14.1 mV at 6.0 uA, so the DC limit holds within 3%; stated in the datasheet beside a converter's draw. Closed |
| R19 | A project row `residual_3sigma` on `ripple.residual_3sigma_uv` (<= 60 uV, every corner); goal, 'tool:' row and script retired; the held-chopper fault aimed at it; the ripple bench's alive window widened by the shift a failed chopper gives its deliberate 10 mV (12.3%) | the row in CI; the fault in a faults-only run and in CI | row met at every corner (CI); fault caught (faults-only run, below); since the CI run of commit ea9a73f the held chopper drives VREF out of the ripple bench's alive window, so its fault fails the startup row instead (250 us at every corner) |
| R20 | First choice, an oscillator: three designs built and tried, none taken (design notes, "The missing-clock fallback", "second attempt", "third attempt"; the third kept on branch `missing-clock-attempt-3`: 0.93% / 0.22% at tt, 1.29% / 1.31% at ss_cold, 2.09% / 0.37% at ff_hot). Second choice, taken: the hold (HOLD opens every notch switch, the notch clamps the OTA's output near VG, the window and the divider keep their state until CLK returns) (design notes, "The missing-clock hold") | the `noclk` bench (CLK stopped 200 us after start-up, low in the +10 mV copy and high in the -10 mV copy, every corner) and its rows `noclk_dev` (1%) and `noclk_settle` (0.5%); the fault `missing_clock_hold_off` (threshold at 0: the hold 9.8 us late, VREF 4.77% off at tt, scratch run) | met in scratch runs of the committed netlists (but for node names and comments): 0.335 / 0.0033% at tt, 0.430 / 0.415% at ss_cold, 0.710 / 0.0034% at ff_hot (the same to the digit in the CI run of commit db6e87d; its fault caught there, 2.69 to 4.77%); the chopper stops while CLK is missing (oscillator pending), and HOLD is not on a pin (pending `tunref-hold-flag`) |
| R21 | `input_chopper_held` now patches the wiring (`spice/tunref.spice` and the bench wiring that mirrors it), where the simulated netlist changes | a faults-only `signoff run ... --only faults` before CI (below) | all three faults caught |
| R22 | The trim bench lists the core, the OTA and the chopper in `cell`; `tunref/trim.py` refuses a netlist that lacks one, and its log names the netlist and its extracted capacitors | pytest `test_main_refuses_netlist_without_drawn_block`; the trim logs of CI | pytest green; CI trim logs name build/.../cells.spice with the extracted wiring |
| R23 | The `model` bench runs the product's trim search on the transistors at tt and compares the model's VREF(T) with the transistors' at the transistors' kept code, at seven temperatures; it prints the model's own search's code and whether it is the same (`code_model`, `model_same_code`) apart from the row's figure | `model` at tt (CI) | max_err_mv 0.120 at tt (row at most 1 mV), transistors and model both keep code 32 (`model_same_code = 1`), largest difference at -40 C, from the loop's offset changing with temperature (CI run of commit 5c326bf; the datasheet's table of seven temperatures). Closed |
| R24 | CLK's accepted range stated (180 to 220 kHz, 40 to 60% duty; the datasheet's pins); the detector's ramps lengthened so that its shortest delay exceeds 1.3 x 3.33 us at every corner and crossing; the hold latched as a refreshed charge node from the detector to the next notch edge after CLK returns, the running window discarded onto VCL, now a buffered copy of VG (design notes, "The missing-clock hold against CLK's range", "The hold and start-up states as charge"); HOLD on a pin of `tunref`, for the control logic's LOSC | the `clkdet` bench (the clock generator loaded by the chopper, the OTA and the notch) with the rows `hold_delay` (at least 4.34 us) and `false_holds` (none at 180 and 220 kHz, 40 and 60% duty), the fault `missing_clock_hold_off` aimed at `hold_delay`; every transient bench saves HOLD and refuses its figure if HOLD rises while CLK runs; `noclk` at every corner; `ripple` at ss, -40 C, 1.7 V, res and cap low over the duty range in `signoff/tunref_cross.toml` | `clkdet` delay 4.57 to 7.22 us over the five crossings of `make crossings` on commit ea9a73f (doc/crossings.md), no false hold; `ripple` at that crossing 0.0046 / 0.0136 / 0.0355 mV at 40 / 50 / 60% duty (was 27.6 mV at 50%), met again in `signoff/tunref_cross.toml` in the CI run of commit ea9a73f; the residual there misses (pending, R29); the corners' figures are the README's results |
| R27 | Every tree body on BW, a well node that a follower holds at the taps' middle from VDD (nfets in a p-well isolated by deep n-well), so each junction sees only a few mV and the wells' leakage does not come from the string (design notes, "The trim tree's leakage by design") | `trim` at ff_hot (`--samples 0`) on the product and on scratch copies with the tree nfets' junction areas and perimeters alone at 0.5x and 2x | VREF at 125 C 1.246858 / 1.246867 / 1.246843 V, inaccuracy 0.2513 / 0.2507 / 0.2526%, the same code 33 (against about 2.2 mV for the cell that cancelled nfet and pfet leakage) |
| R29 | CLK through 1 kOhm with 2 ns edges, T0..T5 through 10 kOhm, in every transient bench and the trim search; estimated wire loads on the five schematic cells; trtol 7 everywhere, since at 20 the divider's static latches flipped numerically with the real source (design notes, "Numeric latch flips with the real clock source") | `make crossings` (crossings/tunref_crossings.toml: five crossings, each block's short bench, the rows' limits) writing doc/crossings.md; the failing cases kept in CI in `signoff/tunref_cross.toml` | every row met at the five crossings (make crossings on commit ea9a73f) except the residual of a 3-sigma offset at res and cap low (65.1 to 351.2 uV at ss -40 C 1.7 V, 78.5 uV at ff 125 C 1.7 V with 40% duty; cause found, one attempt recorded), pending, and one ripple run, 0.5156 mV at ff 125 C 1.9 V res and cap high with 60% duty after a numerically missed chop toggle (`tunref-fight-free-latches`); the whole reference's rows on the new sources and loads are the README's results |
| I19 | Datasheet: the DC load range holds once started; start-up row at 10 pF, no DC load; HOLD's release within two CLK periods of CLK's return | pytest: the start-up row's conditions | CI run of commit 73fb61f: the same table rows |

R3 is closed by R20's hold; the oscillator stays pending. R13's wall time is within CI's limit (1341 to 1630 s on 8 cores in the CI runs of commits 5c326bf, 230f969 and 6341bf4); its CPU budget is R15's, open.

### R17: one class of mismatch off at a time

`tilt` bench's deck on scratch copies (`mult` of a class raised so that the kit's mismatch term vanishes), sample
4 of the first cut's core, the worst of 20 (continuous trim; the tilt is VREF(T) - VREF(27 C) against the
no-mismatch curve):

| class off | tilt at -40 / 125 C (mV) | inaccuracy, kept code / continuous (%) |
|---|---|---|
| none (all mismatch on) | +1.403 / -2.735 | 0.423 / 0.367 |
| pnp units | +0.007 / +0.017 | 0.185 / 0.170 |
| pnp Is (and so XTI) only, off | -0.07 / +0.11 | - |
| pnp beta only, off | +1.47 / -2.81 | - |
| ratio resistors | +1.399 / -2.767 | 0.406 / 0.369 |
| R4 | +1.406 / -2.739 | 0.422 / 0.367 |
| trim resistors | +1.398 / -2.716 | 0.336 / 0.365 |
| trim switches | +1.403 / -2.735 | 0.423 / 0.367 |
| all off | 0 / 0 | 0.196 / 0.170 |

The OTA and the choppers are not in this deck: the offset row's worst residual of the first cut, 39.55 uV, times
1/beta is 0.46 mV before trim, about +0.10 / -0.15 mV of tilt after it.

### R15: the sign-off's cost, before and after

Before: the CI run of commit 904ea49 (the review's figures, runs summed over the spec phase, signoff on 8 cores).
After: the CI run of commit 00ce286 (signoff on 8 cores; ngspice's own analysis time per bench from the CI log's
table; its `make test` took 154.2 min user and 2.0 min system by bash's `time`, the line of `.ci/run` having read
0 s, design notes). The README quotes the later CI run, on 4 cores, with the cuts made after this one.

| bench | before (CPU-min) | after (CPU-min) | what changed |
|---|---|---|---|
| trim (23 runs) | 420 | 56.7 | guards out; 4 temperatures instead of 6; one cold reading a run, the rest warm with the predicted change; 2 one-period windows |
| offset (30 samples) | 94 | 33.0 | 4 periods from 200 us instead of 10; 245 us runs instead of 305 |
| startup (3 corners, 3 copies) | 50 | 15.9 | final window 4 periods from 210 us; 255 us instead of 305 |
| line | 18 | 4.4 | windows of 4 periods; 335 us instead of 475 |
| step | 16 | 4.9 | 12 periods after the step instead of 26; 365 us instead of 460 |
| ripple | 11 | 3.3 | 4 periods from 200 us; 245 us instead of 305 |
| faults | 1661 s wall (three-copy startup runs in two waves) | 21.6 (reference_dead on startup 14.7; input_chopper_held and notch_switches_closed on the one-copy ripple bench, 3.6 and 3.3) | the held chopper aimed at the one-copy residual row |
| all | about 620 + faults | 144.1 (ngspice); 156.2 for make test | over 150 |

The CI run of commit 5c326bf, with step 3 added (the model, the control logic's bench and flow, the load bench),
the trim's cold settling cut to 70 us, the offset window from 180 us and the startup bench split (the product's
copy for the row and for the `reference_dead` fault, the offset copies as `startup_vos`): trim 50.1, offset 39.8,
startup 4.4 + startup_vos 11.2, the `reference_dead` fault 3.5 (was 14.7), the step-3 benches 5.1, all ngspice
140.7, `make test` 153 CPU-minutes against 180 (README).

One bench at one corner, each change alone (scratch runs, this machine, other simulations sharing it): the trim at
tt took 154 s of CPU with warm readings against about 18 CPU-minutes a run before (the CI average); a warm trim
reading of 30 us took 13.1 s with `trtol` 20 against 25.8 s with the default 7, its period means within 0.003 mV;
the first cut's guards had doubled a transient's time points (R13: 11593 against 5796, 72.5 s against 51.1 s).

### R19, R21: the faults alone

`signoff run signoff/tunref.toml --only faults` at commit 54ef6a2, before CI: `input_chopper_held` (the wiring)
failed the `residual_3sigma` row at all three corners, 3959.6 to 9941.9 uV against 60; `notch_switches_closed`
failed `ripple`, 30.7 to 54.5 mV against 0.5; `reference_dead` failed `startup`, 250 us (the end of the final
window, a lower bound) against 200 at all three corners. The same three are caught in the CI runs. In the CI run of commit 5c326bf the four faults (the control logic's
`ctrl_load_mid_window` added, `failures = 1`) were caught, `reference_dead` now on the one-copy startup bench
(250 us at every corner, 3.5 CPU-minutes).
