# ----------------------------------------------------------------------------
# tests/test_spiceraw.py: the binary raw reader, whole, garbled and cut short
# ----------------------------------------------------------------------------
"""nosh.spiceraw: a binary raw file of known content, and files that are garbled or cut short."""

import numpy as np
import pytest

from nosh.spiceout import SpiceOutError
from nosh.spiceraw import read_raw


def raw_bytes(names, table, flags="real", npts=None):
    head = ["Title: test", "Date: now", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(table) if npts is None else npts}", "Variables:"]
    head += [f"\t{j}\t{n}\tvoltage" for j, n in enumerate(names)]
    return ("\n".join(head) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes()


def test_reads_names_and_values(tmp_path):
    table = [[0.0, 1.5, -2e-9], [1e-6, 1.25, -3e-9]]
    p = tmp_path / "a.raw"
    p.write_bytes(raw_bytes(["time", "V(osc)", "i(vm)"], table))
    names, data = read_raw(p)
    assert names == ["time", "v(osc)", "i(vm)"]
    assert data.shape == (2, 3)
    assert data[1, 1] == 1.25 and data[0, 2] == -2e-9


def test_cut_short_fails(tmp_path):
    p = tmp_path / "a.raw"
    p.write_bytes(raw_bytes(["time", "v(a)"], [[0.0, 1.0], [1.0, 2.0]])[:-4])
    with pytest.raises(SpiceOutError, match="bytes of data"):
        read_raw(p)


def test_more_points_claimed_than_written_fails(tmp_path):
    p = tmp_path / "a.raw"
    p.write_bytes(raw_bytes(["time", "v(a)"], [[0.0, 1.0]], npts=3))
    with pytest.raises(SpiceOutError):
        read_raw(p)


def test_not_binary_fails(tmp_path):
    p = tmp_path / "a.raw"
    p.write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(SpiceOutError, match="Binary"):
        read_raw(p)


def test_missing_header_line_fails(tmp_path):
    p = tmp_path / "a.raw"
    p.write_bytes(raw_bytes(["time"], [[0.0]]).replace(b"No. Points: 1\n", b""))
    with pytest.raises(SpiceOutError, match="No. Points"):
        read_raw(p)


def test_complex_fails(tmp_path):
    p = tmp_path / "a.raw"
    p.write_bytes(raw_bytes(["frequency"], [[1.0]], flags="complex"))
    with pytest.raises(SpiceOutError, match="complex"):
        read_raw(p)


def test_nan_fails(tmp_path):
    p = tmp_path / "a.raw"
    p.write_bytes(raw_bytes(["time", "v(a)"], [[0.0, float("nan")]]))
    with pytest.raises(SpiceOutError, match="nan"):
        read_raw(p)
