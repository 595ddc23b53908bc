import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from edevo.cli import run
from edevo.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "vco_ctrl" / "config.mk"
SDC = ROOT / "flow" / "vco_ctrl" / "constraint.sdc"
STAGE = Path("sky130hd") / "vco_ctrl" / "base"
CORNERS = ("slow", "fast")
TIMEOUT_S = 1800

# One corner per OpenROAD run, as sign-off does, on the routed database and its extraction.
SLACK_TCL = """\
set corner $::env(SLACK_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SLACK_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
puts "corner_slack $corner [sta::worst_slack -max] [sta::worst_slack -min]"
"""


def make(work, targets, log, extra_env=None):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise MeasureError("FLOW_HOME is not set")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", *targets]
    try:
        with open(log, "w") as out:
            done = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT,
                                  env={**os.environ, **(extra_env or {})}, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"make {' '.join(targets)}: {error}") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        sys.stderr.write("".join(text.splitlines(keepends=True)[-40:]))
        raise MeasureError(f"make {' '.join(targets)} exited {done.returncode}, see {log}")
    return text


def metric(path, key):
    if not path.is_file():
        raise MeasureError(f"missing {path}")
    metrics = json.loads(path.read_text())
    if key not in metrics:
        raise MeasureError(f"{path.name} has no {key}")
    return float(metrics[key])


def drc_count(report):
    # The router writes one 'violation type' line for each marker, and an empty report when clean.
    if not report.is_file():
        raise MeasureError(f"missing {report}")
    lines = report.read_text().splitlines()
    return sum(1 for line in lines if line.strip().startswith("violation type"))


def corner_slacks(work, corner):
    script = work / "corner_slack.tcl"
    script.write_text(SLACK_TCL)
    log = work / f"slack_{corner}.log"
    text = make(work, ["run", f"RUN_SCRIPT={script}", f"RUN_LOG_NAME_STEM=slack_{corner}"], log,
                {"SLACK_CORNER": corner, "SLACK_SDC": str(SDC)})
    found = re.findall(rf"^corner_slack {corner} (\S+) (\S+)$", text, re.M)
    if len(found) != 1 or re.search(r"^\[ERROR", text, re.M):
        raise MeasureError(f"no slack for the {corner} corner, see {log}")
    setup, hold = (float(value) for value in found[0])
    # An unconstrained design reports an infinite slack.
    if not all(math.isfinite(value) and abs(value) < 1e6 for value in (setup, hold)):
        raise MeasureError(f"no constrained path at the {corner} corner")
    return setup, hold


def main(argv):
    base = os.environ.get("SIGNOFF_DIR")
    work = (Path(base) / "flow" if base else ROOT / "build" / "flow").resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # ROUTE AND REPORT
    make(work, [], work / "make.log")
    logs, reports = work / "logs" / STAGE, work / "reports" / STAGE
    violations = max(int(metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")),
                     drc_count(reports / "5_route_drc.rpt"))
    slacks = [metric(logs / "6_report.json", "finish__timing__setup__ws"),
              metric(logs / "6_report.json", "finish__timing__hold__ws")]

    # SLACK AT EACH CORNER
    for corner in CORNERS:
        setup, hold = corner_slacks(work, corner)
        print(f"{corner}: setup {setup:.4f} ns, hold {hold:.4f} ns", file=sys.stderr)
        slacks += [setup, hold]

    print(f"violations = {violations}")
    print(f"slack_ns = {min(slacks):.4f}")
    return 0


if __name__ == "__main__":
    run(main)
