import re
from pathlib import Path

ROOT = Path(__file__).parent.parent


def core_array(name):
    text = (ROOT / "xschem" / "vco_core.sch").read_text()
    match = re.search(rf"\{{name={name} count=(\S+) cw=(\S+) cf=(\S+)\}}", text)
    assert match, f"{name} not found in vco_core.sch"
    return tuple(float(value) for value in match.groups())


def test_loop_gain_bench_follows_the_arrays():
    text = (ROOT / "benches" / "loop_gain.spice").read_text()
    match = re.search(r"\.param count1=(\S+) cw1=(\S+) count2=(\S+) cw2=(\S+)", text)
    assert match
    count1, cw1, count2, cw2 = (float(value) for value in match.groups())
    assert (count1, cw1) == core_array("xvar1")[:2]
    assert (count2, cw2) == core_array("xvar2")[:2]


def test_varactor_benches_follow_array_2():
    for bench in ("varactor_q.spice", "varactor_noise.spice"):
        text = (ROOT / "benches" / bench).read_text()
        match = re.search(r"vco_varactor count=(\S+) cw=(\S+) cf=(\S+)", text)
        assert match, bench
        assert tuple(float(value) for value in match.groups()) == core_array("xvar2"), bench
