# ----------------------------------------------------------------------------
# tests/test_bench.py: a bench's exit code and one-line failure
# ----------------------------------------------------------------------------
"""nosh.bench.run: a bench's exit code, and the one-line failure of a bench that could not measure."""

import pytest

from nosh import bench
from nosh.sim import SimError


def test_exit_code_passes_through():
    with pytest.raises(SystemExit) as e:
        bench.run("x", lambda a: a, 0)
    assert e.value.code == 0


@pytest.mark.parametrize("err", [SimError("ngspice stopped"), ValueError("garbled"), KeyError("SIGNOFF_DIR"),
                                 FileNotFoundError("no file")])
def test_failure_prints_one_line_and_exits_1(err, capsys):
    def main():
        raise err
    with pytest.raises(SystemExit) as e:
        bench.run("osc", main)
    assert e.value.code == 1
    out = capsys.readouterr().err
    assert out.startswith("osc: ") and out.count("\n") == 1


def test_other_errors_are_not_swallowed():
    def main():
        raise ZeroDivisionError("bug")
    with pytest.raises(ZeroDivisionError):
        bench.run("osc", main)
