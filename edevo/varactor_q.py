import re

from edevo.cli import figure, run
from edevo.wave import MeasureError, finite_number, label, run_folder

VTUNE = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)
LINE = re.compile(r"^vq\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def read_points(log):
    """{vtune: (capacitance in pF, Q)} from the deck's vq lines."""
    if not log.is_file():
        raise MeasureError(f"{log}: run log not found")
    points = {}
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match:
            vtune, capacitance, quality = (finite_number(value, "varactor figure")
                                           for value in match.groups())
            points[round(vtune, 3)] = (capacitance, quality)
    missing = [vtune for vtune in VTUNE if round(vtune, 3) not in points]
    if missing:
        raise MeasureError(f"{log}: no varactor figures at vtune {missing} V")
    return points


def main(argv):
    # A missing folder is reported as a missing run log.
    folder = run_folder(argv, must_exist=False)
    points = read_points(folder / "run.log")
    for vtune in VTUNE:
        capacitance, quality = points[round(vtune, 3)]
        figure(f"varactor_{label(vtune)}_pf", capacitance, 1.0, 3)
        figure(f"varactor_{label(vtune)}_q", quality, 1.0, 1)
    figure("varactor_q_min", min(quality for _, quality in points.values()), 1.0, 1)
    return 0


if __name__ == "__main__":
    run(main)
