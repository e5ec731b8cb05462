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

From the CI run of commit e2eb4c0 (`.ci/run`, so `make test`, on a clean clone on this 8-core machine, empty
HOME), schematic netlists, final bench settings (Gear integration, 0.2 ns clock edges, time-step guards after
each clock edge); mismatch samples at tt; the accuracy at the three nominal corners from the same run's trim logs.
That run ended `SIGNOFF OPEN` (every failure on the pending list): spec OPEN after 3219 s, goals OPEN (the R10
goal, which signoff run cannot bind; `make goalcheck` then passed), faults PASS after 954 s (all three planted
faults caught). **`signoff run` wall time: 4173 s (69.6 minutes)**, the whole `.ci/run` 4177 s; one other
simulation (a 20-minute `vgwin` run) shared the machine during the first part of it. That is over the 60 minutes
that design review R13 budgets (R13 stays open in `doc/review.md`). The CI run of commit 795652b (docs only
changed) ended the same way with `signoff run` 5272 s (spec 4099 s, faults 1173 s): signoff started the nominal
corners' trim runs last, so they ran in the tail.

| row | limit | tt | ss_cold | ff_hot | tt, mismatch samples |
|---|---|---|---|---|---|
| accuracy, trimmed, -40 to 125 C | <= 0.5 % | 0.180 % | 0.154 % | 0.208 % | 0.171 to 0.392 % (20 samples) |
| residual offset, chopped | <= 60 uV | - | - | - | 0.97 to 39.55 uV (30 samples) |
| ripple at VREF, 10 mV offset inside the choppers | <= 0.5 mV | 0.0037 mV | 0.0068 mV | 0.0081 mV | - |
| residual of that 10 mV offset (R10 goal, `make goalcheck`) | <= 60 uV | 9.50 uV | 18.85 uV | 28.81 uV | - |
| line, 1.7 to 1.9 V | <= 1 mV | 0.031 mV | 0.026 mV | **2.10 mV, unmet** | - |
| start-up to 0.5 % (also with +-10 mV inside the choppers) | <= 200 us | 60.1 us | 54.9 us | 40.3 us | - |
| phase margin, frozen chopper states | >= 55 deg | 88.5 deg | 88.9 deg | 88.3 deg | - |
| overshoot after a 1 mV step | <= 10 % | 0.004 % | 0.010 % | 0.023 % | - |
| supply current | <= 60 uA (tt) | 24.80 uA | - | - | - |
| noise at 1 kHz, estimate (stretch) | <= 1 uV/rtHz | 1.50 uV/rtHz | 1.53 uV/rtHz | 1.58 uV/rtHz | - |
| drift, box method (stretch) | <= 20 ppm/C | 19.5 ppm/C | 18.1 ppm/C | **21.2 ppm/C** | - |

Corners: tt (1.8 V, 27 C); ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high); ff_hot (ff, 1.9 V, 125 C,
low). Unmet: the `line` row at ff_hot (pending, with its reason, in `signoff/pending`: at ff, 125 C and 1.7 V the
OTA's output range ends below VG, so the loop's DC gain falls); the stretch rows `noise`
(an estimate from the frozen-chopper `.noise`, the chopped devices' flicker taken out) and `drift` gate nothing.
The review tables in `doc/review.md` hold the runs that answer the design review (loop roots, VG window, ladder
linearity, the bow of VREF(T) behind the trim target).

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
