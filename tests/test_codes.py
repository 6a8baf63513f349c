# ----------------------------------------------------------------------------
# tests/test_codes.py: the design codes and the trims' start codes of spice/nosh_codes.spice
# ----------------------------------------------------------------------------
"""nosh.codes reads the listed codes by corner; a missing or out-of-range code fails."""

import pytest

from nosh.codes import CodesError, design_codes, start_code

TEXT = """* codes
.param code_005=31
.param code_010=59
.param code_015=87
.param code_005_slow=29
.param code_010_slow=55
.param code_015_slow=80
.param code_005_fast=35
.param code_010_fast=67
.param code_015_fast=103
"""


def write(tmp_path, text=TEXT):
    f = tmp_path / "codes.spice"
    f.write_text(text)
    return f


def test_codes_by_corner(tmp_path):
    f = write(tmp_path)
    assert design_codes("tt", f) == {0.05: 31, 0.10: 59, 0.15: 87}
    assert design_codes("slow", f) == {0.05: 29, 0.10: 55, 0.15: 80}
    assert design_codes("fast", f) == {0.05: 35, 0.10: 67, 0.15: 103}


def test_start_codes(tmp_path):
    f = write(tmp_path)
    assert start_code(0.15, "fast", f) == 103
    assert start_code(0.05, "slow", f) == 29
    assert start_code(0.15, "slow_hv", f) == 87      # a crossing starts from the typical codes
    assert start_code(0.075, "tt", f) == 44          # another target: the 0.15 eV code scaled, 87 / 2 = 43.5


def test_the_projects_file_reads():
    assert set(design_codes("tt")) == {0.05, 0.10, 0.15}
    for corner in ("slow", "fast"):
        assert all(0 <= c <= 127 for c in design_codes(corner).values())


def test_missing_or_bad_code_fails(tmp_path):
    with pytest.raises(CodesError, match="code_015_fast"):
        design_codes("fast", write(tmp_path, TEXT.replace(".param code_015_fast=103\n", "")))
    with pytest.raises(CodesError, match="outside"):
        design_codes("tt", write(tmp_path, TEXT.replace("code_010=59", "code_010=159")))
    with pytest.raises(CodesError, match="nokit"):
        design_codes("nokit", write(tmp_path))
