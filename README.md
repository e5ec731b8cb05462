# TUNREF: chopped 1.25 V bandgap reference, SKY130

TUNREF is a voltage reference IP for the synthesizer and baseband converters of a 2.4 GHz low-power radio:
1.250 V within ±0.5% from -40 to 125 C after one PTAT trim at 27 C, from a 1.7 to 1.9 V supply, into 10 pF.
It is a Kuijk bandgap whose amplifier is chopped at 100 kHz, so that its offset leaves the output; a ping-pong
switched-capacitor notch inside the loop integrates over whole chopping periods and removes the chopping ripple
(after *A Single-Trim CMOS Bandgap Reference With an Inaccuracy of ±0.15% From -40 °C to 125 °C*, IEEE JSSC 2011).
This release is step 3 of the plan: every block at transistor level, the core, the OTA and the input chopper
drawn (Magic) and simulated extracted in every row, a model of errors checked against the transistors, the
control logic (SystemVerilog, through OpenROAD on sky130hd) and the datasheet, **[doc/datasheet.md](doc/datasheet.md)**.
What is not built or not met is listed in `signoff/pending` (see Status).

## Block diagram

```
 CLK 200 kHz -> [clkgen] -> PH1 PH1B PH2 PH2B (100 kHz chop)   NA NAB NB NBB (notch swap on CLK falling edges)
                   ^ NT (all notch switches closed during start-up; the chopper keeps running)
                   HOLD, HOLDB -> notch and the HOLD pin (CLK missing for 4.34 us or more: sharing switches open, window discarded onto a copy of VG; loop held)
 VDD -> [bias + start-up] -> IBN, IBP, NT; kicks VG while VREF is low
                                SA -> [chop] -> [OTA, output and mirror choppers] -> OTO -> [notch: Cs1, Cs2 -> Ch] -> VG
                                SB ------^                                                                            |
 VREF <- [out: pfet_01v8_lvt follower] <---------------------------------------------------------------------------+
 VREF -> [core: Q1 x4 leg -> SA (with the tree replica); Q2 x36 leg through TTOP..TBOT] ; 10 pF load
 T[5:0] -> [trim: shunt, 236-unit string, 6-level transmission-gate tree] -> SB
```

| cell | file | ports |
|---|---|---|
| core (drawn: `layout/tunref_core.tcl`) | `spice/tunref_core.spice` | VREF SA TTOP TBOT VSS |
| trim | `spice/tunref_trim.spice` | TTOP TBOT SB T0..T5 VDD VSS |
| input chopper (drawn: `layout/tunref_chop.tcl`) | `spice/tunref_chop.spice` | IP IN OP ON PH1 PH1B PH2 PH2B VDD VSS |
| OTA (drawn: `layout/tunref_ota.tcl`) | `spice/tunref_ota.spice` | INP INN OUT PH1 PH1B PH2 PH2B IBN VDD VSS |
| notch | `spice/tunref_notch.spice` | IN OUT NA NAB NB NBB HOLD HOLDB VDD VSS |
| output follower | `spice/tunref_out.spice` | VG VREF IBP VDD VSS |
| clock generator | `spice/tunref_clkgen.spice` | CLK NT PH1 PH1B PH2 PH2B NA NAB NB NBB HOLD HOLDB VDD VSS |
| bias and start-up | `spice/tunref_bias.spice` | VREF VG IBN IBP NT VDD VSS |
| top level (wiring) | `spice/tunref.spice` | VDD VSS CLK T0..T5 VREF HOLD |
| control logic (digital, sky130_fd_sc_hd) | `rtl/tunref_ctrl.sv`, flow in `flow/` | clk rst_n nt losc ph1 sck csn sdi t[5:0] ready |

## Results

**The clean-clone `.ci/run` of commit ea9a73f** (8 cores, empty HOME, with a `make crossings` run on 3 of the
cores beside it for most of the time) read every row of `signoff/tunref.toml` met: `spec 20 of 20 items passed
after 4499 s`, on the drawn core, OTA and input chopper extracted and the other five cells as schematics with
estimated wire loads, CLK through 1 kOhm with 2 ns edges. The drawn cells' own configurations ended `SIGNOFF PASS`
(DRC, LVS, their rows). It did not end green, on three counts mended after it: the faults check caught 3 of 5
(the held input chopper drove VREF out of the ripple bench's alive window, and the short-delay fault made the
clkdet bench refuse its figure at ff_hot, and signoff counts neither as a catch); `signoff/tunref_cross.toml`
failed on a pending row under which nothing failed any more (the residual at tt, -40 C, res and cap low, 57.6 uV
since the hold state became a charge node); and the CPU table found no CPU figure in the clkdet bench's log. The
faults were re-aimed and rerun alone afterwards (`signoff run signoff/tunref.toml --only faults` on commit
26c05f5, its run folders read; stopped before its clean baseline of every row finished, so it gave no
verdict): `input_chopper_held` and `reference_dead` 250 us against 200 on the startup row, `notch_switches_closed`
41.8 / 30.5 / 53.7 mV of ripple against 0.5, `missing_clock_hold_off` 3.38 / 3.78 / 3.15 us against 4.34 on
`hold_delay` (tt / ss_cold / ff_hot), and `ctrl_load_mid_window` 1 failure on the logic row. `signoff run
signoff/tunref_cross.toml` on commit f2a0fe3 ended `SIGNOFF OPEN` with the two residual rows pending. No whole
clean-clone CI of the final commit was run.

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

**CPU time of `make test`: 439 CPU-minutes** in the CI run of commit ea9a73f (user 436m39s, system 3m0s, by
`.ci/run`'s own line; wall time 5185 s on 8 cores, shared with the crossings run), against the budget of 180
(design review R15, pending `tunref-cpu-budget`): every configuration runs at trtol 7 since the clock source
became real (design notes, "Numeric latch flips with the real clock source"). The CPU table per bench from the
same run (ngspice's own analysis time, `tunref/cputime.py`, printed in the CI log; it adds up to more than
`make test`'s CPU time because ngspice counts its analysis time on a shared host, and the clkdet bench's runs,
about 0.2 CPU-minutes each, printed no figure there):

| bench | runs | CPU-min |
|---|---|---|
| trim | 23 | 199.7 |
| offset | 30 | 145.3 |
| noclk | 3 | 46.5 |
| startup_vos | 3 | 37.3 |
| step | 3 | 23.3 |
| line | 3 | 20.1 |
| startup | 3 | 16.1 |
| ripple | 3 | 15.6 |
| ripple at the crossings (`signoff/tunref_cross.toml`) | 5 | 14.0 |
| model | 1 | 10.2 |
| faults (input_chopper_held on ripple, reference_dead on startup, notch_switches_closed on ripple) | 9 | 21.8 |
| noise | 3 | 6.5 |
| idd | 1 | 5.2 |
| loop, load | 6 | 4.6 |
| flow (control logic, ORFS) | 1 | 1.6 |
| chop_inj, ota_ac, core_ideal (the drawn cells' configurations) | 9 | 0.2 |
| logic, and its fault | 2 | 0.0 |
| all | 108 | 568.1 |

## Set-up and test

On a fresh machine, from the repository's root:

    make setup     # installs pytest; checks that ngspice, magic, klayout, signoff, python3 and the kit are there
    make test      # pytest, make layout, the pending list, the drawn cells' sign-off runs, then the whole
                   # reference's (signoff run signoff/tunref.toml), then the CPU table per bench
    make layout    # the drawn cells into build/layout/ (Magic, from layout/*.tcl); make png: their pictures

`.ci/run` installs what it uses, calls `make test`, and prints `make test`'s CPU time (user plus system, children
included) against its budget of 180 CPU-minutes after step 3 (design review R15); over it, CI fails unless
`signoff/pending` lists the overrun with its reason. `make datasheet RUN=build/signoff/tunref RUN_NAME="..."`
writes the electrical table of the datasheet and of this README from a whole signoff run's `spec/values.csv`.

The project needs these tools, installed on the machine and not part of the repository:
- `signoff`, the sign-off command. `signoff run signoff/tunref.toml` runs every bench at every corner and
  mismatch sample on the drawn cells extracted, the planted faults, and compares the locked limits;
  `signoff run signoff/tunref_core.toml` (and `_ota`, `_chop`) runs DRC, LVS, extraction and one row of that
  block alone. Its last line is the verdict, and **only `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN` means
  every failure stands on the pending list (`signoff/pending`), which `make test` prints.
- ngspice (45), Magic and KLayout, and the SKY130 kit (`sky130A`) under `$PDK_ROOT`; Icarus Verilog, Verilator,
  Yosys and OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME` (sky130hd) for the control logic; Python 3.11
  with pytest and NumPy (matplotlib for `doc/plots.py` only).

While designing, one bench at one corner: `signoff sim signoff/tunref.toml BENCH --corner tt`.

## Repository

| path | what |
|---|---|
| `spice/` | the eight leaf cells and the top level, hand-written SPICE, the reason for each size beside the device |
| `layout/` | Magic Tcl scripts that draw the core, the OTA and the input chopper from the kit's generators; `png.py`, their pictures (KLayout) |
| `benches/` | plain ngspice decks, one a bench (`idd`, `offset`, `ripple`, `line`, `startup`, `startup_vos`, `noclk`, `load`, `loop`, `step`, `noise`, `clkdet` (the clock generator alone); for the reviews `ladder`, `vgwin`, `bow`, `tilt`, `resnoise`; `core_ideal`, `ota_ac`, `chop_inj` for the drawn cells alone) |
| `tunref/trim.py` | the trim search and the `trim` command bench (warm-started readings, review R15) |
| `tunref/model.py`, `tunref/modelbench.py` | the model of errors (VREF(T) of the core from its equations, an error budget per source) and the `model` command bench that takes its parameters from block runs and compares it with the transistors (review R23) |
| `tunref/benchpost.py`, `tunref/loadpost.py`, `tunref/noclkpost.py`, `tunref/clkdetpost.py`, `tunref/measure.py`, `tunref/zloop.py` | the benches' post scripts: figures from waveforms, the sampled-loop roots, the check that HOLD stays low while CLK runs |
| `rtl/tunref_ctrl.sv`, `rtl/tunref_ctrl_tb.sv` | the control logic (trim word through a serial port, loaded on notch edges; ready flag) and its self-checking Icarus bench |
| `flow/` | the control logic's ORFS flow on sky130hd (config.mk, constraint.sdc) |
| `tunref/logicbench.py`, `tunref/flowbench.py` | the `logic` and `flow` command benches: lint and bench, and the flow's slack and DRC figures |
| `tunref/cputime.py` | the CPU table per bench, from the sign-off runs' logs |
| `tunref/datasheet.py`, `doc/plots.py` | the electrical table from a signoff run (`make datasheet`), the datasheet's curves (`make plots`) |
| `signoff/tunref.toml` | cells, benches, the project's own rows and faults; it includes `signoff/tunref.limits.toml`, an equal copy of the locked limits |
| `signoff/tunref_cross.toml` | the crossings where a row failed, kept in CI: `ripple` over CLK's duty range at ss, -40 C, 1.7 V, res and cap low, and the residual rows that miss there (pending) |
| `crossings/tunref_crossings.toml`, `tunref/crosstable.py`, `doc/crossings.md` | `make crossings`: each block's short bench at five crossings of process, supply, temperature and passives, outside CI, and the generated table of its last run |
| `signoff/tunref_core.toml`, `tunref_ota.toml`, `tunref_chop.toml` | each drawn cell alone (kind analog): DRC, LVS, extraction, one row at three corners |
| `signoff/pending` | every figure not yet met and every part not yet built, with its reason |
| `tests/` | pytest of the trim search, the model, the CPU table and the table writer (`tests/cases/`), planted faults (`tests/faults/`) |
| `doc/review.md` | the design reviews' findings and the run that answers each |
| `doc/design_review.rst` | the second review's cases |
| `doc/design-notes.md` | design failures met, with cause and fix |
| `doc/datasheet.md`, `doc/plot_*.png` | the datasheet and its curves |
| `doc/layout_*.png` | the drawn cells |

## Status

Built: the eight leaf cells at transistor level; the core (4:36 pnp array in a ring of dummies, interleaved
ratio resistors), the OTA (common-centroid pairs, shielded channels) and the input chopper drawn in Magic Tcl
and simulated extracted in every row; the trim search with warm-started readings; a bench for every row of the
specification, rows of the project's own (the R10 residual, start-up with the offset copies, the load range, the
control logic's bench, slack and DRC); the model of errors with its bench against the transistors; the control
logic in SystemVerilog with its self-checking bench and its ORFS flow; the datasheet; benches for the design
reviews (`ladder`, `vgwin`, `bow`, `tilt`, `resnoise`, which `signoff run` does not run as no row uses them);
five planted faults; a CPU table per bench; the missing-clock hold (design review R20's second choice, R24): CLK
is accepted from 180 to 220 kHz at 40 to 60% duty, and when it has made no edge for at least 4.34 us at every
corner and crossing (the `clkdet` bench, rows `hold_delay` and `false_holds`) the clock generator raises HOLD,
a pin of `tunref` for the control logic's LOSC: the window that was running is discarded, VG is held, and the
loop restarts on a whole window at the first notch edge after CLK returns (the `noclk` rows at every corner). The
trim tree's bodies sit on a well node held at the taps' middle, so its leakage no longer rests on the kit's
junction ratio (R27). Benches drive CLK and the trim pins through a source impedance, the schematic cells carry
estimated wire loads, and `make crossings` runs each block's short bench at five crossings (R29, doc/crossings.md);
the failing cases stay in CI in `signoff/tunref_cross.toml`. Open, in `signoff/pending`: the missing-clock
oscillator, R20's first choice (three designs tried and not taken, the third kept on branch
`missing-clock-attempt-3`), the divider's fight-free latches (the flips are numeric; every configuration runs at
trtol 7), the VG window's margin, the residual of a 3-sigma offset at three res and cap low crossings (cause found,
one attempt recorded), the CPU budget, and the five cells not drawn.

The benches simulate with Gear integration at ngspice's default truncation-error tolerance (7), CLK through 1 kOhm
with 2 ns edges and the trim pins through 10 kOhm, without time-step guards (`doc/design-notes.md`, "Numeric latch
flips with the real clock source").
