import pytest

from edevo import varactor_q


def write_log(folder, qualities, skip=None):
    lines = ["Note: ngspice start-up"]
    for vtune, quality in zip(varactor_q.VTUNE, qualities):
        if vtune != skip:
            lines.append(f"vq {vtune:g} {2.0 - vtune:.3f} {quality}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("qualities", [(12, 20, 21, 22, 23, 24, 25, 30), (30, 25, 24, 23, 22, 21, 20, 12)])
def test_lowest_q_in_both_orders(tmp_path, run_post, qualities):
    write_log(tmp_path, qualities)
    code, figures, _ = run_post(varactor_q, tmp_path)
    assert code == 0
    assert figures["varactor_q_min"] == 12
    assert figures["varactor_0v2_pf"] == pytest.approx(1.8)
    assert figures["varactor_1v6_q"] == qualities[-1]


def test_missing_point_fails(tmp_path, run_post):
    write_log(tmp_path, (12, 20, 21, 22, 23, 24, 25, 30), skip=1.0)
    code, figures, _ = run_post(varactor_q, tmp_path)
    assert code == 2
    assert figures == {}


def test_garbled_figure_fails(tmp_path, run_post):
    write_log(tmp_path, (12, 20, 21, 22, 23, 24, 25, "nan"))
    code, figures, _ = run_post(varactor_q, tmp_path)
    assert code == 2
    assert figures == {}
