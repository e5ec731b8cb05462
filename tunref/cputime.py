"""The CPU table of `make test`: ngspice's own analysis time for each bench of a signoff run, read from the run
folders that `signoff run` leaves under build/signoff/NAME/.

Every deck of the project ends its .control with `rusage time`, so its run.log holds one or more lines
'Total analysis time (seconds) = X' (the CPU time of its analyses, ngspice's own count); the trim bench sums its
own decks' lines and prints 'trim: ngspice analysis CPU time X s over N runs' in its command.log, and every
other command bench prints such a line of its own ('BENCH: CPU time X s over N runs' where its tools are not
ngspice). A run of a
planted fault is counted under 'fault NAME'. Netlist parsing and the post scripts are not in these figures;
the total CPU time of `make test`, children included, is printed by .ci/run.

A run folder whose log holds no such line fails the table (exit 1): a missing figure is never a zero.

    python3 -m tunref.cputime build/signoff/tunref [build/signoff/tunref_core ...]
"""

import os
import re
import sys

DECK_RE = re.compile(r"Total analysis time \(seconds\) = ([-+0-9.eE]+)")
# a command bench's own line: "BENCH: ngspice analysis CPU time X s over N runs" (trim, model) or
# "BENCH: CPU time X s over N runs" (the logic bench and the flow: their tools' CPU time, children included)
TRIM_RE = re.compile(r"(?m)^[A-Za-z_][A-Za-z0-9_]*: (?:ngspice analysis )?CPU time ([-+0-9.eE]+) s over (\d+) runs")
LOGS = ("run.log", "command.log")


def _key(top, folder):
    """'BENCH' for a run of the configuration, 'fault NAME: BENCH' for a run of a planted fault."""
    parts = os.path.relpath(folder, top).split(os.sep)
    bench = parts[parts.index("spec") + 1] if "spec" in parts[:-1] else parts[-2] if len(parts) > 1 else parts[0]
    for i, p in enumerate(parts):
        if p == "faults" and i + 1 < len(parts):
            return "fault %s: %s" % (parts[i + 1], bench)
    return bench


def collect(top):
    """{key: [runs, seconds]} and the list of run folders that gave no CPU figure."""
    table, missing = {}, []
    for folder, _dirs, files in os.walk(top):
        logs = [f for f in LOGS if f in files]
        # only a bench's run folder (under spec/BENCH/); signoff's own logs of a fault's run are not simulations
        parts = os.path.relpath(folder, top).split(os.sep)
        if not logs or "spec" not in parts[:-1]:
            continue
        secs, found = 0.0, False
        for name in logs:
            with open(os.path.join(folder, name), errors="replace") as f:
                text = f.read()
            hits = TRIM_RE.findall(text) if name == "command.log" else DECK_RE.findall(text)
            for h in hits:
                secs += float(h[0] if isinstance(h, tuple) else h)
                found = True
        if not found:
            missing.append(folder)
            continue
        row = table.setdefault((os.path.basename(top.rstrip(os.sep)), _key(top, folder)), [0, 0.0])
        row[0] += 1
        row[1] += secs
    return table, missing


def main(argv=None):
    tops = (argv if argv is not None else sys.argv[1:])
    if not tops:
        print("usage: python3 -m tunref.cputime build/signoff/NAME [...]", file=sys.stderr)
        return 2
    table, missing = {}, []
    for top in tops:
        if not os.path.isdir(top):
            print("cputime: no run folder %s: the sign-off run it names did not run" % top)
            return 1
        t, m = collect(top)
        table.update(t)
        missing += m
    print("---- CPU time per bench: ngspice's own analysis time, from the run folders ----")
    print("| configuration | bench | runs | CPU s | CPU min |")
    print("|---|---|---|---|---|")
    total = 0.0
    for (conf, key), (runs, secs) in sorted(table.items(), key=lambda kv: -kv[1][1]):
        print("| %s | %s | %d | %.0f | %.1f |" % (conf, key, runs, secs, secs / 60.0))
        total += secs
    print("| all | all benches | %d | %.0f | %.1f |" % (sum(r for r, _ in table.values()), total, total / 60.0))
    if missing:
        for m in missing:
            print("cputime: no CPU figure in the log of %s" % m)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
