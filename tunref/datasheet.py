"""The electrical table of the datasheet and the README's results table, written from a signoff run.

Every figure comes from one run's folder, never typed: the rows' figures from `spec/values.csv` (signoff writes
it for every row, at each corner and mismatch sample), the limits and the rows' words from the project's
configuration (signoff/tunref.toml and the locked limits it includes), and, for a row over mismatch samples (whose
values.csv holds the samples only), its bench's figures at the nominal corners from that bench's logs in the
same folder. The tables replace what lies between
the marker lines

    <!-- electrical-table: begin -->  ...  <!-- electrical-table: end -->

in doc/datasheet.md and README.md; the rest of each file is written by hand and names its own runs.

    python3 -m tunref.datasheet RUN_FOLDER --run "CI run of commit abc1234" [--check]

RUN_FOLDER is signoff's folder of the whole configuration (build/signoff/tunref). A missing values.csv, a row of
the configuration with no value in it (other than a row on the pending list), an unparsed line or a missing
marker is an error (exit 1): a table with a hole would read as a figure. --check writes nothing and fails when a
file's table differs from the one the folder gives (for a release, on the run the table names).
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "tunref.toml"
PENDING = ROOT / "signoff" / "pending"
TARGETS = (ROOT / "doc" / "datasheet.md", ROOT / "README.md")
BEGIN, END = "<!-- electrical-table: begin -->", "<!-- electrical-table: end -->"
CORNERS = ("tt", "ss_cold", "ff_hot")
FIG_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
# a row's bench conditions that its words in the locked limits do not state, by row name
# (the start-up bench loads VREF with 10 pF and nothing else)
CONDITIONS = {"startup": "10 pF, no DC load"}


class SheetError(Exception):
    pass


def rows_of(config=CONFIG):
    """The [[spec]] rows of the configuration and of the files it includes, in order."""
    rows, seen = [], set()

    def load(path):
        if path in seen:
            return
        seen.add(path)
        with open(path, "rb") as f:
            data = tomllib.load(f)
        inc = data.get("include")
        for i in ([inc] if isinstance(inc, str) else inc or []):
            load((ROOT / i).resolve())
        rows.extend(data.get("spec", []))

    load(Path(config).resolve())
    return rows


def pending_keys(path=PENDING):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip():
            keys.add(line.split()[0])
    return keys


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise SheetError("no %s: the run did not write its table" % path)
    values = {}
    with open(path, newline="") as f:
        for rec in csv.DictReader(f):
            try:
                v = float(rec["value"])
            except (KeyError, TypeError, ValueError):
                raise SheetError("%s: unparsed line %r" % (path, rec))
            values.setdefault(rec["row"], []).append((rec["where"], v, rec.get("unit", ""), rec.get("netlist", "")))
    return values


def bench_figures(folder, bench, name):
    """{corner: value} of one figure that a bench prints (post.log, run.log or command.log of each corner's run)."""
    out = {}
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise SheetError("no run folder %s: the %s bench did not run" % (base, bench))
    for run in sorted(base.iterdir()):
        for log in ("post.log", "command.log", "run.log"):
            p = run / log
            if not p.is_file():
                continue
            for line in p.read_text(errors="replace").splitlines():
                m = FIG_RE.match(line)
                if m and m.group(1) == name:
                    out[run.name] = float(m.group(2))
    if not out:
        raise SheetError("no figure %s in the logs of %s" % (name, base))
    return out


def _fmt(v):
    """Four significant figures, as the benches print them (trailing zeros dropped)."""
    return "-" if v is None else "%.4g" % v


def _limit(row):
    if "min" in row and "max" in row:
        return "%g to %g" % (row["min"], row["max"])
    if "max" in row:
        return "at most %g" % row["max"]
    if "min" in row:
        return "at least %g" % row["min"]
    return "-"


def _met(row, v):
    return ("min" not in row or v >= row["min"]) and ("max" not in row or v <= row["max"])


def table(folder, run_name, rows=None, pending=None):
    rows = rows_of() if rows is None else rows
    values = read_values(folder)
    pending = pending_keys() if pending is None else pending
    lines = [
        "Written by `make datasheet` (tunref/datasheet.py) from the %s: its `spec/values.csv`," % run_name,
        "and for a row over mismatch samples its bench's figures at the nominal corners from the same run's logs.",
        "Typ is the tt corner; Min and Max run over the three corners (tt 1.8 V 27 C, ss_cold 1.7 V -40 C, ff_hot",
        "1.9 V 125 C) and the mismatch samples at tt. In every analog row five of the eight cells are schematics",
        "(the core, the OTA and the input chopper drawn and extracted); \"part schematic\" marks the rows that",
        "signoff reports so (the trim and model benches include those five from spice/ too). A stretch row gates",
        "nothing.",
        "",
        "| parameter | conditions | min | typ | max | unit | limit | status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        name = row["name"]
        vals = values.get(name)
        about = row.get("about", name).split(";")[0].split(":")[0].strip().replace("|", "\\|")
        if not vals:
            if any(k.endswith(":spec:" + name) for k in pending):
                lines.append("| %s | - | - | - | - | %s | %s | not built (pending) |"
                             % (about, row.get("unit", ""), _limit(row)))
                continue
            raise SheetError("row %s has no value in %s/spec/values.csv" % (name, folder))
        if row.get("samples") and not any(w in CORNERS for w, _v, _u, _n in vals):
            # a row over mismatch samples keeps only the samples in values.csv; its bench's figure at the nominal
            # corners stands in the same run's logs (the trim bench runs there too)
            bench, fig = row["figure"].split(".", 1)
            try:
                nominal = bench_figures(folder, bench, fig)
            except SheetError:
                nominal = {}
            vals = vals + [(w, v, row.get("unit", ""), "log") for w, v in nominal.items() if w in CORNERS]
        nums = [v for _w, v, _u, _n in vals]
        typ = [v for w, v, _u, _n in vals if w == "tt"]
        samples = [w for w, _v, _u, _n in vals if "sample" in w]
        corners = [c for c in CORNERS if any(w == c for w, _v, _u, _n in vals)]
        cond = "; ".join(x for x in (", ".join(corners), "%d samples at tt" % len(samples) if samples else "",
                                     CONDITIONS.get(name, "")) if x)
        if any(n == "schematic" for _w, _v, _u, n in vals):
            cond += "; part schematic"
        ok = all(_met(row, v) for v in nums)
        status = ("met" if ok else "missed") + (" (stretch)" if row.get("stretch") else "")
        lines.append("| %s | %s | %s | %s | %s | %s | %s | %s |" % (
            about, cond, _fmt(min(nums)), _fmt(typ[0]) if typ else "-", _fmt(max(nums)), row.get("unit", ""),
            _limit(row), status))
    return "\n".join(lines) + "\n"


def splice(text, body, path):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise SheetError("%s: the marker lines %s and %s must each appear once, in that order" % (path, BEGIN, END))
    head, rest = text.split(BEGIN, 1)
    _old, tail = rest.split(END, 1)
    return head + BEGIN + "\n" + body + END + tail


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("folder", help="signoff's folder of the whole configuration, e.g. build/signoff/tunref")
    p.add_argument("--run", required=True, help="the run's name as the table cites it")
    p.add_argument("--check", action="store_true", help="write nothing; fail if a file's table differs")
    a = p.parse_args(argv)
    try:
        body = table(a.folder, a.run)
        differ = []
        for path in TARGETS:
            text = path.read_text()
            new = splice(text, body, path)
            if a.check:
                if new != text:
                    differ.append(str(path))
            elif new != text:
                path.write_text(new)
                print("datasheet: wrote the electrical table into %s" % path)
        if differ:
            raise SheetError("the table in %s differs from the one %s gives" % (", ".join(differ), a.folder))
    except (SheetError, OSError, KeyError) as e:
        print("datasheet FAILED: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
