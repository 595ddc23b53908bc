import os
import re
import subprocess
import sys
from pathlib import Path

from edevo.cli import run
from edevo.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "vco_ctrl.sv"
BENCHES = {  # testbench top: the count it prints
    "vco_ctrl_tb": "failures",
    "vco_ctrl_reset_tb": "unknown_outputs",
}
TIMEOUT_S = 120


def read_count(text, name):
    """The N of the single line 'name = N' in a simulation log."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(f"{name} ")]
    if len(lines) != 1:
        raise MeasureError(f"expected one '{name} = N' line, found {len(lines)}")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise MeasureError(f"unreadable line: {lines[0]!r}")
    return int(match.group(1))


def tool(command, work):
    try:
        done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"{command[0]}: {error}") from None

    # The counts go to stdout once, at the end, so the echo leaves them out.
    for line in (done.stdout + done.stderr).splitlines():
        if not re.fullmatch(r"\w+ = \S+", line.strip()):
            print(line, file=sys.stderr)
    if done.returncode != 0:
        raise MeasureError(f"{command[0]} exited {done.returncode}")
    return done.stdout


def main(argv):
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)

    results = []
    for top, name in BENCHES.items():
        bench = ROOT / "benches" / "logic" / f"{top}.sv"
        image = work / f"{top}.vvp"
        image.unlink(missing_ok=True)
        tool(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(bench), str(RTL)], work)
        log = tool(["vvp", "-n", str(image)], work)
        results.append((name, read_count(log, name)))

    for name, count in results:
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    run(main)
