"""The `flow` bench: rtl/tunref_ctrl.sv through OpenROAD-flow-scripts on sky130hd (flow/config.mk), one command.

    python3 -m tunref.flowbench

It runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` with WORK_HOME in $SIGNOFF_DIR/orfs (or
build/flow/ outside signoff), from synthesis to the final report (the Makefile's default target; `make lvs` is not
called, sky130hd's LVS deck fails as installed), and prints three figures read from the flow's own reports:

  setup_slack_ns = X   worst setup slack over the flow's corners (slow and fast): the final metrics
                       (logs/.../6_report.json, finish__timing__setup__ws), which must agree within 0.01 ns with
                       the final report (reports/.../6_finish.rpt, worst of `report_checks -path_delay max`)
  hold_slack_ns = Y    the same for hold (finish__timing__hold__ws, `report_checks -path_delay min`)
  drc_violations = N   the violations listed in the final detailed-route DRC report (reports/.../5_route_drc.rpt,
                       one "violation type:" entry each), which must agree with detailedroute__route__drc_errors

and the CPU table's line (the CPU time of make and every tool under it). A failed flow, a missing or unparsable
report, or two sources that disagree exit non-zero with no figure.

NUM_CORES is 1 (see NUM_CORES below), TMPDIR is /tmp (Yosys's abc hangs under a long TMPDIR).
"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN, PLATFORM, VARIANT = "tunref_ctrl", "sky130hd", "base"
CORNERS = ("slow", "fast")
TIMEOUT_S = 1200

# The flow's threads: one, not nproc, since CPU time is what the budget of make test counts. Measured on this 8-core
# machine (bash's `time` or /usr/bin/time around the same make): with NUM_CORES = 8 and OpenMP's default wait
# policy, global placement of this ~200-cell block spun its threads, 141 s and 131 s of CPU for its two runs (3_1
# and 3_3, "CPU time" in logs/.../3_*_place_gp*.log) against 1.4 s and 1.8 s on one thread; with NUM_CORES = 8 and
# OMP_WAIT_POLICY=passive the whole flow took 155 CPU-s (90 s wall), with NUM_CORES = 1 126 CPU-s (126 s wall).
NUM_CORES = 1

SLACK_RE = re.compile(r"^\s*(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)")
SECTION_RE = re.compile(r"^finish report_checks -path_delay (min|max)\s*$")
CORNER_RE = re.compile(r"^Corner: (\w+)")


class FlowError(Exception):
    pass


def _report_slacks(rpt):
    """{'max': worst setup slack, 'min': worst hold slack} and the corners named, from 6_finish.rpt."""
    worst, corners, section = {}, set(), None
    for line in rpt.read_text(errors="replace").splitlines():
        m = SECTION_RE.match(line)
        if m:
            section = m.group(1)
            continue
        if line.startswith("finish "):  # the next report of the file
            section = None
            continue
        if section is None:
            continue
        m = CORNER_RE.match(line)
        if m:
            corners.add(m.group(1))
        m = SLACK_RE.match(line)
        if m:
            v = float(m.group(1))
            worst[section] = min(v, worst.get(section, v))
    return worst, corners


def read_figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    rpt, metrics, drc, route = (reports / "6_finish.rpt", logs / "6_report.json", reports / "5_route_drc.rpt",
                                logs / "5_2_route.json")
    for f in (rpt, metrics, drc, route):
        if not f.is_file():
            raise FlowError("the flow left no %s" % f)
    worst, corners = _report_slacks(rpt)
    if set(worst) != {"min", "max"}:
        raise FlowError("%s holds no slack under report_checks -path_delay %s"
                        % (rpt.name, " and ".join(sorted({"min", "max"} - set(worst)))))
    if not set(CORNERS) <= corners:
        raise FlowError("%s names the corners %s, not %s" % (rpt.name, sorted(corners), list(CORNERS)))
    try:
        m = json.loads(metrics.read_text())
        ws = {"max": float(m["finish__timing__setup__ws"]), "min": float(m["finish__timing__hold__ws"])}
        r = json.loads(route.read_text())
        drc_metric = int(r["detailedroute__route__drc_errors"])
    except (ValueError, KeyError, TypeError) as e:
        raise FlowError("unreadable flow metrics: %s" % e)
    for k in ("max", "min"):
        if abs(ws[k] - worst[k]) > 0.01:
            raise FlowError("%s slack: %.3f ns in %s, %.3f ns in %s" % ("setup" if k == "max" else "hold",
                            worst[k], rpt.name, ws[k], metrics.name))
    text = drc.read_text(errors="replace")
    n_drc = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if text.strip() and n_drc == 0:
        raise FlowError("%s is not empty but lists no violation" % drc.name)
    if n_drc != drc_metric:
        raise FlowError("%d violations in %s, %d in %s" % (n_drc, drc.name, drc_metric, route.name))
    return ws["max"], ws["min"], n_drc  # the metrics carry more digits than the report


def run(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME (%r) holds no ORFS Makefile" % flow_home)
    if work.exists():
        shutil.rmtree(work)  # never read a report left by an earlier run
    work.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp")
    cmd = ["make", "-f", str(Path(flow_home) / "Makefile"), "DESIGN_CONFIG=%s" % CONFIG,
           "WORK_HOME=%s" % work, "NUM_CORES=%d" % NUM_CORES]
    with open(work / "make.log", "w") as log:
        log.write("$ %s\n" % " ".join(cmd))
        log.flush()
        try:
            p = subprocess.run(cmd, cwd=work, stdout=log, stderr=subprocess.STDOUT, env=env, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError("the flow did not end within %d s" % TIMEOUT_S)
        except FileNotFoundError:
            raise FlowError("make is not on PATH")
    if p.returncode != 0:
        tail = (work / "make.log").read_text(errors="replace").splitlines()[-5:]
        raise FlowError("the flow failed (make exit %d): %s" % (p.returncode, " | ".join(tail)))
    return read_figures(work)


def main():
    base = os.environ.get("SIGNOFF_DIR")
    work = Path(base) / "orfs" if base else ROOT / "build" / "flow"
    try:
        figures, rc = run(work), 0
    except FlowError as e:
        print("flow: failed: %s" % e)
        figures, rc = None, 1
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    if figures is not None:
        setup, hold, drc = figures
        print("flow: worst slack over the corners %s, from the final report and metrics" % " and ".join(CORNERS))
        print("setup_slack_ns = %.3f" % setup)
        print("hold_slack_ns = %.3f" % hold)
        print("drc_violations = %d" % drc)
    print("flow: CPU time %.1f s over 1 runs (for the CPU table of make test)" % (ru.ru_utime + ru.ru_stime))
    return rc


if __name__ == "__main__":
    sys.exit(main())
