# TUNREF: chopped 1.25 V bandgap reference, SKY130

TUNREF is a voltage reference IP for the synthesizer and baseband converters of a 2.4 GHz low-power radio:
1.250 V within ±0.5% from -40 to 125 C after one PTAT trim at 27 C, from a 1.7 to 1.9 V supply, into 10 pF.
It is a Kuijk bandgap whose amplifier is chopped at 100 kHz, so that its offset leaves the output; a ping-pong
switched-capacitor notch inside the loop integrates over whole chopping periods and removes the chopping ripple
(after *A Single-Trim CMOS Bandgap Reference With an Inaccuracy of ±0.15% From -40 °C to 125 °C*, IEEE JSSC 2011).
This release is step 2 of the plan: every block at transistor level, the core, the OTA and the input chopper
drawn (Magic) and simulated extracted in every row, a missing-clock fallback, and a sign-off measured in CPU
time; the model, the control logic and the datasheet come in step 3 (see Status).

## Block diagram

```
 CLK 200 kHz -> [clkgen] -> PH1 PH1B PH2 PH2B (100 kHz chop)   NA NAB NB NBB (notch swap on CLK falling edges)
                   ^ NT (all notch switches closed during start-up; the chopper keeps running)
                   ^ IBC (missing-clock detector: a local oscillator on CLK's learned half periods while CLK is missing)
 VDD -> [bias + start-up] -> IBN, IBP, IBC, NT; kicks VG while VREF is low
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
| notch | `spice/tunref_notch.spice` | IN OUT NA NAB NB NBB VDD VSS |
| output follower | `spice/tunref_out.spice` | VG VREF IBP VDD VSS |
| clock generator | `spice/tunref_clkgen.spice` | CLK NT IBC PH1 PH1B PH2 PH2B NA NAB NB NBB VDD VSS |
| bias and start-up | `spice/tunref_bias.spice` | VREF VG IBN IBP NT IBC VDD VSS |
| top level (wiring) | `spice/tunref.spice` | VDD VSS CLK T0..T5 VREF |

## Results

From the CI run of commit 00ce286 (`.ci/run`, so `make test`, on a clean clone on this 8-core machine, empty
HOME): the core, the OTA and the input chopper drawn and extracted (wiring capacitance), the trim cell, notch,
follower, clock generator and bias cell as schematics (signoff's table says "met on the schematic" for that
reason); mismatch samples at tt; the accuracy at the three nominal corners from the same run's trim logs. That
run ended `SIGNOFF OPEN` (every failure on the pending list: the `model` row of step 3): spec OPEN after
1083 s, faults PASS after 596 s (all three planted faults caught). The drawn cells' own configurations
(`signoff/tunref_core.toml`, `tunref_ota.toml`, `tunref_chop.toml`) each ended `SIGNOFF PASS`: DRC (the kit's
KLayout deck and Magic's rules) and LVS clean, and their rows met at three corners (VREF of the core at code 32
with an ideal amplifier, the OTA's DC gain at the corner's VG, the chopper's injection residual).

**CPU time of `make test`: 156.2 CPU-minutes** (user 154.2, system 2.0, by bash's `time` around `.ci/run`; the
run's own line read 0 s, a fault of `.ci/run` since mended) against the budget of 150 (design review R15): over,
and pending; **wall time 1703 s** on 8 cores, `signoff run` on all 8 (1679 s). The CI run of commit 88caacb, with
`signoff run` on 4 cores and shorter trim readings and offset window, took 157 CPU-minutes (user 155.2, system
2.1) and 3089 s, the same rows met and faults caught: 4 cores saved nothing, and `signoff run` uses every core
again. The CPU table
per bench (ngspice's own analysis time, `tunref/cputime.py`, printed in the CI log):

| bench | runs | CPU-min |
|---|---|---|
| trim | 23 | 56.7 |
| offset | 30 | 33.0 |
| startup | 3 | 15.9 |
| fault reference_dead: startup | 3 | 14.7 |
| step | 3 | 4.9 |
| line | 3 | 4.4 |
| fault input_chopper_held: ripple | 3 | 3.6 |
| ripple | 3 | 3.3 |
| fault notch_switches_closed: ripple | 3 | 3.3 |
| noise | 3 | 2.4 |
| idd | 1 | 1.0 |
| loop | 3 | 0.6 |
| chop_inj, ota_ac, core_ideal (the drawn cells' configurations) | 9 | 0.3 |
| all | 90 | 144.1 |

| row | limit | tt | ss_cold | ff_hot | tt, mismatch samples |
|---|---|---|---|---|---|
| accuracy, trimmed, -40 to 125 C | <= 0.5 % | 0.250 % | 0.252 % | 0.265 % | 0.202 to 0.323 % (20 samples) |
| residual offset, chopped | <= 60 uV | - | - | - | 0.63 to 41.83 uV (30 samples) |
| ripple at VREF, 10 mV offset inside the choppers | <= 0.5 mV | 0.0357 mV | 0.0163 mV | 0.0532 mV | - |
| residual of that 10 mV offset (own row, R10, R19) | <= 60 uV | 2.58 uV | 12.20 uV | 30.09 uV | - |
| line, 1.7 to 1.9 V | <= 1 mV | 0.0115 mV | 0.0055 mV | 0.0327 mV | - |
| start-up to 0.5 % (also with +-10 mV inside the choppers) | <= 200 us | 50.1 us | 65.4 us | 40.1 us | - |
| phase margin, frozen chopper states | >= 55 deg | 88.3 deg | 88.7 deg | 88.0 deg | - |
| overshoot after a 1 mV step | <= 10 % | 0.019 % | 0.161 % | 0.217 % | - |
| supply current | <= 60 uA (tt) | 25.92 uA | - | - | - |
| noise at 1 kHz, estimate (stretch) | <= 1 uV/rtHz | 1.32 uV/rtHz | 1.36 uV/rtHz | 1.54 uV/rtHz | - |
| drift, box method (stretch) | <= 20 ppm/C | 26.3 ppm/C | 27.9 ppm/C | 22.9 ppm/C | - |

Corners: tt (1.8 V, 27 C); ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high); ff_hot (ff, 1.9 V, 125 C,
low). Every binding row built so far is met; the stretch rows `noise` (an estimate from the frozen-chopper
`.noise`) and `drift` gate nothing and are missed. Open items, each with its reason in `signoff/pending`: the CPU
budget, the missing-clock fallback (R3, R20), the fight-free latches (R16), the VG window's 100 mV margin (R14),
the five cells not drawn, and step 3 (model, control logic, datasheet, R18, R23). The review tables in
`doc/review.md` hold the runs that answer the design reviews.

## Set-up and test

On a fresh machine, from the repository's root:

    make setup     # installs pytest; checks that ngspice, magic, klayout, signoff, python3 and the kit are there
    make test      # pytest, make layout, the pending list, the drawn cells' sign-off runs, then the whole
                   # reference's (signoff run signoff/tunref.toml), then the CPU table per bench
    make layout    # the drawn cells into build/layout/ (Magic, from layout/*.tcl); make png: their pictures

`.ci/run` installs what it uses, calls `make test`, and prints `make test`'s CPU time (user plus system, children
included) against its budget of 150 CPU-minutes (design review R15); over it, CI fails unless `signoff/pending`
lists the overrun with its reason.

The project needs these tools, installed on the machine and not part of the repository:
- `signoff`, the sign-off command. `signoff run signoff/tunref.toml` runs every bench at every corner and
  mismatch sample on the drawn cells extracted, the planted faults, and compares the locked limits;
  `signoff run signoff/tunref_core.toml` (and `_ota`, `_chop`) runs DRC, LVS, extraction and one row of that
  block alone. Its last line is the verdict, and **only `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN` means
  every failure stands on the pending list (`signoff/pending`), which `make test` prints.
- ngspice (45), Magic and KLayout, and the SKY130 kit (`sky130A`) under `$PDK_ROOT`; Python 3.11 with pytest.

While designing, one bench at one corner: `signoff sim signoff/tunref.toml BENCH --corner tt`.

## Repository

| path | what |
|---|---|
| `spice/` | the eight leaf cells and the top level, hand-written SPICE, the reason for each size beside the device |
| `layout/` | Magic Tcl scripts that draw the core, the OTA and the input chopper from the kit's generators; `png.py`, their pictures (KLayout) |
| `benches/` | plain ngspice decks, one a bench (`idd`, `offset`, `ripple`, `line`, `startup`, `noclk`, `loop`, `step`, `noise`, `ladder`, `vgwin`, `bow`, `tilt`; `core_ideal`, `ota_ac`, `chop_inj` for the drawn cells alone) |
| `tunref/trim.py` | the trim search and the `trim` command bench (warm-started readings, review R15) |
| `tunref/benchpost.py`, `tunref/noclk.py`, `tunref/measure.py`, `tunref/zloop.py` | the benches' post scripts: figures from waveforms, the sampled-loop roots |
| `tunref/cputime.py` | the CPU table per bench, from the sign-off runs' logs |
| `signoff/tunref.toml` | cells, benches, the project's own rows and faults; it includes `signoff/tunref.limits.toml`, an equal copy of the locked limits |
| `signoff/tunref_core.toml`, `tunref_ota.toml`, `tunref_chop.toml` | each drawn cell alone (kind analog): DRC, LVS, extraction, one row at three corners |
| `signoff/pending` | every figure not yet met and every part not yet built, with its reason |
| `tests/` | pytest of the trim search and the CPU table (`tests/cases/`), planted faults (`tests/faults/`) |
| `doc/review.md` | the design reviews' findings and the run that answers each |
| `doc/design_review.rst` | the second review's cases |
| `doc/design-notes.md` | design failures met, with cause and fix |
| `doc/layout_*.png` | the drawn cells |

## Status

Built: the eight leaf cells at transistor level; the core (4:36 pnp array in a ring of dummies, interleaved
ratio resistors), the OTA (common-centroid pairs, shielded channels) and the input chopper drawn in Magic Tcl
and simulated extracted in every row; the trim search with warm-started readings; a bench for every row of the
specification built so far, the project's own row on the R10 residual, benches for the design reviews
(`ladder`, `vgwin`, `bow`, `tilt`, which `signoff run` does not run as no row uses them), three planted faults
(all caught), and a CPU table per bench. Open, in `signoff/pending`: the CPU budget, the missing-clock fallback
(a design was tried and not taken: design notes), the fight-free latches (the latch flip is numeric), the VG
window's margin, the five cells not drawn, and step 3 (the model, the control logic, the datasheet, R18, R23).

The benches simulate with Gear integration, a truncation-error tolerance of 20 and 0.2 ns clock edges, without
time-step guards (`doc/design-notes.md`, "What flipped the latch").
