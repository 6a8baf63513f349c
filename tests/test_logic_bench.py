# ----------------------------------------------------------------------------
# tests/test_logic_bench.py: the logic bench's readers of simulator output
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

_spec = importlib.util.spec_from_file_location("logic_bench", Path(__file__).parent.parent / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)


def test_summary_reads_the_one_line():
    log = ("part 1 (nosh_accum): 10 passed, 0 failed\nFAIL at 5 ps: acc\nn2_015_5c_flag_days = 10.26\n"
           "131514 passed, 2 failed\n%Fatal: tb_nosh_logic.sv:412: 2 checks failed\n")
    assert logic.summary(log) == (131514, 2)


def test_summary_missing_twice_or_garbled_fails():
    with pytest.raises(ValueError):           # crashed before its end
        logic.summary("part 1 (nosh_accum): 10 passed, 0 failed\nFATAL: nosh_afe: params file\n")
    with pytest.raises(ValueError):
        logic.summary("5 passed, 0 failed\n131514 passed, 0 failed\n")
    with pytest.raises(ValueError):
        logic.summary("131514 passed, O failed\n")
    with pytest.raises(ValueError):
        logic.summary("")
    with pytest.raises(ValueError):          # a bench that checked nothing
        logic.summary("0 passed, 0 failed\n")


def test_reset_x():
    assert logic.reset_x("samples = 672\nreset_x = 3\n") == 3
    assert logic.reset_x("reset_x = 0") == 0
    with pytest.raises(ValueError):
        logic.reset_x("samples = 672\n")
    with pytest.raises(ValueError):
        logic.reset_x("reset_x = x\n")


def test_figures_only_numbers():
    log = ("cnt_60s_70c_005 = 1965383\nn2_015_5c_flag_days = none in 56 days\nn2_015_m20c_reach_days = 31.5\n"
           "FAIL at 3 ps: a = b\nlong records: 43200 windows\n")
    assert logic.figures(log) == [("cnt_60s_70c_005", "1965383"), ("n2_015_m20c_reach_days", "31.5")]


def test_design_codes():
    text = "* codes\n.param code_005=29\n.param code_010=57\n.param code_015=85\n"
    assert logic.design_codes(text) == {"code_005": 29, "code_010": 57, "code_015": 85}
    with pytest.raises(ValueError):          # one missing
        logic.design_codes(".param code_005=29\n.param code_015=85\n")
    with pytest.raises(ValueError):          # out of the ladder's range
        logic.design_codes(".param code_005=0\n.param code_010=57\n.param code_015=185\n")
