from pathlib import Path

import pytest

from edevo.logic_bench import read_count
from edevo.wave import MeasureError

CASES = Path(__file__).parent / "cases"


def test_count_is_read():
    text = (CASES / "logic_one_failure.log").read_text()
    assert read_count(text, "failures") == 1


@pytest.mark.parametrize("name", ["logic_no_count.log", "logic_garbled_count.log",
                                  "logic_two_counts.log"])
def test_bad_count_fails(name):
    with pytest.raises(MeasureError):
        read_count((CASES / name).read_text(), "failures")


def test_other_count_is_not_taken():
    text = (CASES / "logic_one_failure.log").read_text()
    with pytest.raises(MeasureError):
        read_count(text, "unknown_outputs")
