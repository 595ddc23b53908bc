#!/usr/bin/env python3
"""Write the crossings and fine Kvco results of build/crossings into a Markdown note."""

import argparse
import csv
import hashlib
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/vco_crossings.toml"
LOGS = ROOT / "build" / "crossings"
RUNS = ROOT / "build" / "signoff"
COMMAND = "python3 scripts/crossings_table.py -o doc/crossings.md"

CROSSING_BENCHES = ("tune", "startup", "loop_gain")
KVCO_CORNERS = ("tt", "ss_cold")
KVCO_POINTS = tuple(round(0.2 + 0.05 * step, 2) for step in range(29))
STRESS_MARGIN_V = 0.030  # device stress must stay this far under its row's limit

# (bench, figure, row that sets the limit)
FIGURES = (
    ("tune", "f_low_ghz", "band_low_edge"),
    ("tune", "f_high_ghz", "band_high_edge"),
    ("tune", "overlap_pct", "band_overlap"),
    ("tune", "kvco_max_ghz_v", "kvco"),
    ("tune", "vout_min_mvppd", "output_swing"),
    ("tune", "stress_max_v", "device_stress"),
    ("tune", "idd_max_ma", "supply_current"),
    ("tune", "settle_drift_max_pct", "tuning_settle"),
    ("startup", "t90_ns", "startup"),
    ("loop_gain", "loop_gain_low", "loop_gain"),
    ("loop_gain", "loop_gain_high", "loop_gain"),
)

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
ELAPSED = re.compile(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)")


class TableError(Exception):
    pass


# CONFIGURATION

def read_config(path, seen=None):
    """(corners, spec rows, own corners) of a configuration, its included files first."""
    seen = set() if seen is None else seen
    path = ROOT / path
    if path in seen:
        raise TableError(f"{path}: included twice")
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None

    corners, rows = {}, {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows, _ = read_config(name, seen)
        corners.update(more_corners)
        rows.update(more_rows)
    own = {corner["name"]: corner for corner in data.get("corner", [])}
    corners.update(own)
    rows.update({row["name"]: row for row in data.get("spec", [])})
    return corners, rows, list(own)


# RUNS

class Run:
    def __init__(self, bench, corner):
        self.bench, self.corner = bench, corner
        self.log = LOGS / f"{bench}.{corner}.log"
        self.folder = RUNS / f"vco_crossings.{bench}.{corner}" / "spec"
        self.commit = None
        self.changed = []
        self.schematic_changes = []
        self.exit = None
        self.printed = {}
        self.messages = []
        self.netlists = set()
        self.elapsed_s = None
        self.macro = None
        if self.log.is_file():
            self._read()

    @property
    def ran(self):
        return self.log.is_file()

    @property
    def state(self):
        if not self.ran:
            return "not run"
        if self.exit is None:
            return "unfinished, no exit code in its log"
        if self.exit != 0:
            return f"failed, exit {self.exit}"
        if self.commit is None:
            return "no commit in its log"
        return "ran"

    def value(self, figure):
        return float(self.printed[figure]) if figure in self.printed else None

    def _read(self):
        for line in self.log.read_text(errors="replace").splitlines():
            if line.startswith("commit "):
                self.commit = line.split()[1]
            elif line.startswith("changed "):
                self.changed.append(line.split()[-1])
                if line.split()[1] != "??" and line.split()[-1].startswith("xschem/"):
                    self.schematic_changes.append(line.split()[-1])
            elif line.startswith("exit "):
                self.exit = int(line.split()[1])
            elif line.startswith("Not a sign-off. Schematic of"):
                self.netlists.add("schematic")

        corner_folder = self.folder / self.bench / self.corner
        cells = corner_folder / "cells.spice"
        if cells.is_file() and "vco_core, extracted by the project" in cells.read_text(errors="replace"):
            self.netlists.add("extracted core")
        post = corner_folder / "post.log"
        if post.is_file():
            for line in post.read_text(errors="replace").splitlines():
                found = FIGURE_LINE.match(line)
                if found:
                    self.printed[found[1]] = found[2]
                elif line.strip():
                    self.messages.append(line.strip())
        else:
            self.messages.append(f"no post script output in {post.relative_to(ROOT)}")

        values = self.folder / "values.csv"
        if values.is_file():
            with values.open(newline="") as handle:
                self.netlists |= {row["netlist"] for row in csv.DictReader(handle)}

        run_log = corner_folder / "run.log"
        if run_log.is_file():
            times = ELAPSED.findall(run_log.read_text(errors="replace"))
            self.elapsed_s = float(times[-1]) if times else None
        self.macro = macro_netlist(corner_folder)


def macro_netlist(folder):
    """Short hash of every vco cell that a run simulated, None when its deck is gone.

    The schematic can change between runs, and the hash shows which runs simulated the same
    circuit. Kit cells and the bench surroundings are left out.
    """
    blocks = []
    for name in ("run.sp", "cells.spice"):
        path = folder / name
        if not path.is_file():
            return None
        block = None
        for line in path.read_text(errors="replace").splitlines():
            words = line.split()
            if words[:1] == [".subckt"] and len(words) > 1 and words[1].startswith("vco"):
                block = []
            if block is not None:
                block.append(" ".join(words))
                if words[:1] == [".ends"]:
                    blocks.append("\n".join(block))
                    block = None
    if not blocks:
        return None
    return hashlib.sha1("\n\n".join(sorted(blocks)).encode()).hexdigest()[:8]


# JUDGEMENT

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = " and ".join(parts)
    if row["name"] == "device_stress":
        text += f", {STRESS_MARGIN_V * 1e3:.0f} mV under it"
    if row.get("corners"):
        text += f" ({', '.join(row['corners'])} only)"
    return text


def judge(row, value):
    """'met', 'miss', 'no figure' or 'not judged' for one figure against its row."""
    if value is None:
        return "no figure"
    if row.get("corners"):
        return "not judged"
    if "min" in row and value < row["min"]:
        return "miss"
    if "max" in row and value > row["max"]:
        return "miss"
    if row["name"] == "device_stress" and value > row["max"] - STRESS_MARGIN_V:
        return "miss"
    return "met"


def summary(states):
    missed = [corner for corner, state in states.items() if state == "miss"]
    absent = [corner for corner, state in states.items() if state == "no figure"]
    parts = []
    if missed:
        parts.append(f"miss at {', '.join(missed)}")
    if absent:
        parts.append(f"no figure at {', '.join(absent)}")
    if parts:
        return "; ".join(parts)
    return "not judged" if "not judged" in states.values() else "met"


# PROVENANCE

def provenance(runs):
    done = [run for run in runs if run.ran]
    if not done:
        return "No run has been made yet."
    commits = started_from(done)
    changed = sorted({path for run in done for path in run.changed})
    text = (f"Every figure comes {source(done)}, at {plural('commit', commits)} "
            "(`git rev-parse --short HEAD` when each run started)")
    if changed:
        text += (", with these files changed or added in the work tree: "
                 + ", ".join(f"`{path}`" for path in changed))
    return text + "."


def source(runs):
    netlists = sorted({netlist for run in runs if run.ran for netlist in run.netlists})
    if netlists == ["schematic"]:
        return "from the schematic with estimated wire loads (no layout is drawn yet)"
    if netlists == ["extracted core", "schematic"]:
        return ("from the core's extracted layout, with the buffer, inductors, control logic and "
                "bench divider from their schematics")
    return f"from these netlists: {', '.join(netlists) or 'none recorded'}"


def plural(word, items):
    return f"{word}{'s' if len(items) > 1 else ''} {', '.join(items)}"


def started_from(runs):
    """Commits of the runs that were made, oldest log first."""
    ordered = sorted((run for run in runs if run.ran), key=lambda run: run.log.stat().st_mtime)
    return list(dict.fromkeys(run.commit or "unknown" for run in ordered))


def runs_table(runs):
    lines = ["| Bench | Corner | State | Elapsed (s) | Commit | Schematic changed in the work tree "
             "| Macro netlist |", "|---|---|---|---|---|---|---|"]
    for run in runs:
        elapsed = f"{run.elapsed_s:.0f}" if run.elapsed_s is not None else ""
        changes = ", ".join(run.schematic_changes) or ("none" if run.ran else "")
        lines.append(f"| {run.bench} | {run.corner} | {run.state} | {elapsed} | "
                     f"{run.commit or ''} | {changes} | {run.macro or ''} |")
    macros = sorted({run.macro for run in runs if run.macro})
    if len(macros) > 1:
        lines += ["", f"These runs simulated {len(macros)} different macro netlists "
                  f"({', '.join(macros)}), because the schematic changed between them. Figures "
                  "of runs with different netlists are of different circuits."]
    return lines


def messages(runs):
    return [f"- {run.bench} at {run.corner}: {message}"
            for run in runs if run.ran for message in run.messages]


def run_problems(runs):
    return [f"{run.bench} at {run.corner}: {run.state}" for run in runs if run.state != "ran"]


# SECTIONS

def crossings_section(corners, rows, names):
    runs = [Run(bench, corner) for bench in CROSSING_BENCHES for corner in names]
    index = {(run.bench, run.corner): run for run in runs}
    misses, absent = [], []

    out = ["## Crossings", "",
           "The specification's ranges allow every process at 1.71 to 1.89 V and -40 to 85 C, "
           "with either passive corner. CI runs tt, ss_cold and ff_hot. These crossings are run "
           "once, outside CI:", "",
           "| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |",
           "|---|---|---|---|---|---|"]
    for name in names:
        corner = corners[name]
        out.append(f"| {name} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                   f"{corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |")
    out += ["", "Each crossing runs the tuning bench (eight points per band and one 300 ns run per "
            "band for the drift), the start-up bench "
            "(each band at vtune 0.2 and 1.6 V, 200 ns from en) and the loop-gain bench (AC, "
            "bottom of each band), one `signoff sim crossings/vco_crossings.toml BENCH --corner "
            "CORNER` per bench and corner, started by `make crossings`. " + provenance(runs), ""]

    out += ["| Figure | Row | Limit | " + " | ".join(names) + " | State |",
            "|---|---|---|" + "---|" * len(names) + "---|"]
    for bench, figure, row_name in FIGURES:
        row = rows.get(row_name)
        if row is None:
            raise TableError(f"row {row_name} is not in {CONFIG} or its included files")
        states, cells = {}, []
        for name in names:
            run = index[bench, name]
            value = run.value(figure)
            states[name] = judge(row, value)
            if value is None:
                cells.append("not run" if not run.ran else "no figure")
                if run.state == "ran":
                    absent.append(f"{figure} at {name}: no figure")
            elif states[name] == "miss":
                cells.append(f"{run.printed[figure]} (miss)")
                unit = f" {row['unit']}" if row.get("unit") else ""
                misses.append(f"{row_name} at {name}: {figure} = {run.printed[figure]}{unit}, "
                              f"limit {limit_text(row)}")
            else:
                cells.append(run.printed[figure])
        out.append(f"| {figure} | {row_name} | {limit_text(row)} | " + " | ".join(cells)
                   + f" | {summary(states)} |")

    out += ["", "Supply current is held by its row at tt only, so it is listed here and not "
            "judged. Device stress must stay 30 mV under the 1.95 V row, so a figure above "
            f"{1.95 - STRESS_MARGIN_V:.2f} V is listed as a miss.", ""]

    out += ["### Runs", ""] + runs_table(runs) + [""]
    notes = messages(runs)
    if notes:
        out += ["The post scripts printed these lines besides their figures:", ""] + notes + [""]

    out += ["### Not run at the crossings", "",
            "- The mode bench (settling of the tone and of the tails' currents after en and band "
            "changes) and the mismatch bench "
            "(eight samples at tt), which CI runs at its own corners only.",
            "- The varactor gate noise and buffer benches.",
            "- The model (phase noise and model agreement), which CI runs at its own corners only.",
            ""]
    return out, misses, absent + run_problems(runs)


def kvco_section(rows):
    runs = [Run("kvco_fine", corner) for corner in KVCO_CORNERS]
    limit = rows["kvco"]["max"]
    misses, absent = [], []

    out = ["## Fine tuning sweep", "",
           "The tuning bench steps vtune by 200 mV, so a steep part of the varactor curve "
           "between two of its points can stay hidden. The fine sweep (`make kvco-fine`, the "
           "bench kvco_fine of crossings/vco_crossings.toml) steps vtune by 50 mV from 0.2 to "
           "1.6 V, 29 points in each band, at tt and ss_cold. It has the tuning bench's "
           "surroundings, kick and vtune hold, runs each point 30 ns at a 4 ps largest step and "
           "measures its output frequency over the last 14 ns. It has none of the tuning "
           "bench's start servos and keepers, so its points are not settled as the tuning "
           "bench's 70 ns points are, and only its slopes are compared. The slope of the same "
           "run on every fourth point (the tuning bench's eight) is listed beside it. "
           + provenance(runs), "",
           "| Corner | Band | Steepest 50 mV slope (GHz/V) | Between (V) | "
           "200 mV slope, same run (GHz/V) | State against 1.2 GHz/V |",
           "|---|---|---|---|---|---|"]
    for run in runs:
        for band in ("low", "high"):
            slope = run.value(f"kvco_fine_{band}_ghz_v")
            if slope is None:
                out.append(f"| {run.corner} | {band} | {run.state if not run.ran else 'no figure'}"
                           " | | | no figure |")
                if run.state == "ran":
                    absent.append(f"kvco_fine_{band}_ghz_v at {run.corner}: no figure")
                continue
            printed = run.printed[f"kvco_fine_{band}_ghz_v"]
            between = (f"{run.printed.get(f'kvco_fine_{band}_from_v', 'no figure')} to "
                       f"{run.printed.get(f'kvco_fine_{band}_to_v', 'no figure')}")
            coarse = run.printed.get(f"kvco_coarse_{band}_ghz_v", "no figure")
            state = "met" if slope <= limit else "miss"
            if state == "miss":
                misses.append(f"fine Kvco at {run.corner}, {band} band: {printed} GHz/V between "
                              f"{between} V, above {limit:g} GHz/V")
            out.append(f"| {run.corner} | {band} | {printed} | {between} | {coarse} | {state} |")
    out += ["", f"The {limit:g} GHz/V of the kvco row is defined on the tuning bench's eight "
            "points, so the fine slope is compared with it for information and is no row of "
            "its own.", ""]

    out += ["### Runs", ""] + runs_table(runs) + [""]
    timed = [run for run in runs if run.elapsed_s is not None]
    if timed:
        rates = ", ".join(f"{run.elapsed_s / (2 * len(KVCO_POINTS)):.1f} s at {run.corner}"
                          for run in timed)
        out += ["Each run is one ngspice thread, so its CPU time is at most its elapsed time, "
                f"which per point is {rates}.", ""]
    notes = messages(runs)
    if notes:
        out += ["The post script printed these lines besides its figures:", ""] + notes + [""]

    done = [run for run in runs if run.ran]
    if done:
        heads = [f"{run.corner} {band}" for run in done for band in ("low", "high")]
        out += ["### Frequency at each point (GHz)", "",
                "| vtune (V) | " + " | ".join(heads) + " |", "|---|" + "---|" * len(heads)]
        for vtune in KVCO_POINTS:
            label = f"{vtune:.2f}".replace(".", "v")
            values = [run.printed.get(f"kvco_fine_{band}_{label}_f_ghz", "no figure")
                      for run in done for band in ("low", "high")]
            out.append(f"| {vtune:.2f} | " + " | ".join(values) + " |")
        out.append("")
    return out, misses, absent + run_problems(runs)


# NOTE

def write_note(check):
    corners, rows, names = read_config(CONFIG)
    if not names:
        raise TableError(f"{CONFIG} defines no corners of its own")
    crossings, crossing_misses, crossing_absent = crossings_section(corners, rows, names)
    kvco, kvco_misses, kvco_absent = kvco_section(rows)
    every_run = [Run(bench, corner) for bench in CROSSING_BENCHES for corner in names]
    every_run += [Run("kvco_fine", corner) for corner in KVCO_CORNERS]
    commits = plural("commit", started_from(every_run)) if any(run.ran for run in every_run) \
        else "no commit, because no run was made"

    text = ["# Corner crossings and fine tuning sweep", "",
            f"This note is generated by `{COMMAND}`, which `make crossings` and `make kvco-fine` "
            "run after their simulations. It reads the logs in build/crossings and the run "
            "folders in build/signoff, so the script is edited and the note is not. The runs "
            f"started from {commits} (`git rev-parse --short HEAD`, oldest first). "
            f"Every figure comes {source(every_run)}.", "", "## Misses", ""]
    misses = crossing_misses + kvco_misses
    text += [f"- {miss}" for miss in misses] if misses else \
        ["No figure that was measured misses its limit."]
    absent = crossing_absent + kvco_absent
    if absent:
        text += ["", "These figures or runs are missing, so they are not met either:", ""]
        text += [f"- {entry}" for entry in absent]
    text += [""] + crossings + kvco

    problems = {"crossings": crossing_misses + crossing_absent,
                "kvco_fine": kvco_misses + kvco_absent}
    return "\n".join(text).rstrip() + "\n", problems.get(check, [])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", help="note to write; stdout without it")
    parser.add_argument("--check", choices=("crossings", "kvco_fine"),
                        help="exit 1 on a miss or a failed or missing run or figure of this part")
    args = parser.parse_args(argv)

    try:
        note, problems = write_note(args.check)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    if args.output:
        Path(args.output).write_text(note)
    else:
        sys.stdout.write(note)
    for problem in problems:
        print(f"{args.check}: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    raise SystemExit(main())
