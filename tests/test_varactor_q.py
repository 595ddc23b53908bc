import pytest

from edevo import varactor_q
from edevo.cli import run


def write_log(folder, qualities, skip=None):
    lines = ["Note: ngspice start-up"]
    for vtune, quality in zip(varactor_q.VTUNE, qualities):
        if vtune != skip:
            lines.append(f"vq {vtune:g} {2.0 - vtune:.3f} {quality}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def figures_of(folder, capsys):
    with pytest.raises(SystemExit) as stop:
        run(varactor_q.main, [str(folder)])
    out = capsys.readouterr()
    figures = {}
    for line in out.out.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return stop.value.code, figures


@pytest.mark.parametrize("qualities", [(12, 20, 21, 22, 23, 24, 25, 30), (30, 25, 24, 23, 22, 21, 20, 12)])
def test_lowest_q_in_both_orders(tmp_path, capsys, qualities):
    write_log(tmp_path, qualities)
    code, figures = figures_of(tmp_path, capsys)
    assert code == 0
    assert figures["varactor_q_min"] == 12
    assert figures["varactor_0v2_pf"] == pytest.approx(1.8)
    assert figures["varactor_1v6_q"] == qualities[-1]


def test_missing_point_fails(tmp_path, capsys):
    write_log(tmp_path, (12, 20, 21, 22, 23, 24, 25, 30), skip=1.0)
    code, figures = figures_of(tmp_path, capsys)
    assert code == 2
    assert figures == {}


def test_garbled_figure_fails(tmp_path, capsys):
    write_log(tmp_path, (12, 20, 21, 22, 23, 24, 25, "nan"))
    code, figures = figures_of(tmp_path, capsys)
    assert code == 2
    assert figures == {}
