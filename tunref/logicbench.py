"""The `logic` bench: the control logic's self-checking bench (rtl/tunref_ctrl_tb.sv) and its lint, one command.

    python3 -m tunref.logicbench

It runs, in $SIGNOFF_DIR (or build/logic/ outside signoff):
  1. `verilator --lint-only -Wall` on rtl/tunref_ctrl.sv: any warning or error is the failed check `lint`;
  2. Icarus Verilog (`iverilog -g2012`, then `vvp -n`) on the RTL and the bench, whose every check prints
     "check NAME: PASS" or "check NAME: FAIL (why)" and which ends with "failures: N" and "checks run: N".

It prints each check, then exactly one figure:

  failures = N    the checks that failed, plus every expected check (CHECKS below) that the bench did not print

and the CPU table's line. It exits non-zero, with no figure, when a tool is missing or crashes, when the bench's
summary is missing or disagrees with its check lines (a bench that can't run is never a pass).
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tunref_ctrl.sv"
TB = ROOT / "rtl" / "tunref_ctrl_tb.sv"

# The bench's checks, in its order: a check that does not print is a failure, so a bench cut short can't pass.
CHECKS = (
    "reset_value",
    "write_during_reset_not_loaded",
    "frame_across_reset_not_loaded",
    "write_nt_high_loads",
    "write_nt_high_on_first_window_edge",
    "ready_low_while_nt",
    "ready_after_nt_and_count",
    "normal_write_loads",
    "ready_holds_through_write",
    "bad_command_dropped",
    "short_frame_dropped",
    "long_frame_takes_first_8_bits",
    "writes_across_a_window_load",
    "ready_falls_on_losc_without_clk",
    "no_load_without_clk",
    "ready_low_while_losc",
    "no_load_while_losc",
    "write_during_loss_loads_after_regain",
    "ready_after_regain_and_count",
    "ready_falls_on_nt",
    "ready_waits_for_a_turning_chopper",
    "ready_after_second_start",
    "reset_in_operation",
    "t_changes_on_notch_edges_only",
    "ready_never_high_with_a_clear",
    "notch_edges_seen",
)

CHECK_RE = re.compile(r"^check (\w+): (PASS|FAIL)(.*)$")
TIMEOUT_S = 120


class BenchError(Exception):
    pass


def _run(cmd, cwd, log):
    """Runs one tool, appends its output to log, returns its output; a missing tool or a crash raises."""
    try:
        p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                           timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("%s is not on PATH" % cmd[0])
    except subprocess.TimeoutExpired:
        raise BenchError("%s did not end within %d s" % (cmd[0], TIMEOUT_S))
    with open(log, "a") as f:
        f.write("$ %s\n%s\n[exit %d]\n" % (" ".join(map(str, cmd)), p.stdout, p.returncode))
    return p


def run(workdir):
    """(list of (name, passed, why)) for the lint and every check of the bench."""
    workdir.mkdir(parents=True, exist_ok=True)
    log = workdir / "logic.log"
    log.write_text("")
    results = []

    lint = _run(["verilator", "--lint-only", "-Wall", str(RTL)], workdir, log)
    issues = [l for l in lint.stdout.splitlines() if l.startswith("%")]
    results.append(("lint", lint.returncode == 0 and not issues,
                    "verilator exit %d: %s" % (lint.returncode, issues[0] if issues else "")))

    comp = _run(["iverilog", "-g2012", "-Wall", "-o", "tb.vvp", str(RTL), str(TB)], workdir, log)
    if comp.returncode != 0 or not (workdir / "tb.vvp").exists():
        raise BenchError("iverilog failed (exit %d): %s" % (comp.returncode, comp.stdout.strip()[:400]))
    sim = _run(["vvp", "-n", "tb.vvp"], workdir, log)
    if sim.returncode != 0:
        raise BenchError("vvp failed (exit %d): %s" % (sim.returncode, sim.stdout.strip()[-400:]))

    seen, fails, nchecks = {}, None, None
    for line in sim.stdout.splitlines():
        if line.startswith("info: "):  # the bench's measured times, for the datasheet
            print("logic: %s" % line[6:])
        m = CHECK_RE.match(line.strip())
        if m:
            if m.group(1) in seen:
                raise BenchError("check %s printed twice" % m.group(1))
            seen[m.group(1)] = (m.group(2) == "PASS", m.group(3).strip(" ()"))
        elif line.startswith("failures: "):
            fails = int(line.split(":")[1])
        elif line.startswith("checks run: "):
            nchecks = int(line.split(":")[1])
    if fails is None or nchecks is None:
        raise BenchError("the bench printed no summary (failures, checks run): it did not finish")
    if nchecks != len(seen) or fails != sum(1 for ok, _ in seen.values() if not ok):
        raise BenchError("the bench's summary (%d failures of %d checks) disagrees with its %d check lines"
                         % (fails, nchecks, len(seen)))
    for name in CHECKS:
        ok, why = seen.pop(name, (False, "the bench did not run this check"))
        results.append((name, ok, why))
    for name, (ok, why) in seen.items():  # checks the bench added: judged too
        results.append((name, ok, why))
    return results


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        results, rc = run(workdir), 0
    except BenchError as e:
        print("logic: bench failed: %s" % e)
        results, rc = None, 1
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    if results is not None:
        for name, ok, why in results:
            print("check %s: %s%s" % (name, "PASS" if ok else "FAIL", "" if ok else " (%s)" % why))
        print("failures = %d" % sum(1 for _, ok, _ in results if not ok))
    print("logic: CPU time %.2f s over 1 runs (for the CPU table of make test)" % (ru.ru_utime + ru.ru_stime))
    return rc


if __name__ == "__main__":
    sys.exit(main())
