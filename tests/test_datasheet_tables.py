# ----------------------------------------------------------------------------
# tests/test_datasheet_tables.py: marked blocks rewritten, and runs that cannot be read
# ----------------------------------------------------------------------------
"""The generator rewrites only what lies between its marks and fails on a run it cannot read."""

import sys
from pathlib import Path

import pytest

from doc import datasheet_tables as dt
from nosh.results import ResultsError

DOC = """# head
keep this
<!-- begin: a -->
old text
<!-- end: a -->
keep that
<!-- begin: b -->
<!-- end: b -->
"""


def test_rewrites_only_marked_blocks(tmp_path, monkeypatch):
    monkeypatch.setattr(dt, "BLOCKS", {"a": lambda run: "new a\n", "b": lambda run: "new b\n"})
    p = tmp_path / "doc.md"
    p.write_text(DOC)
    assert dt.rewrite(p, run=None) == ["a", "b"]
    assert p.read_text() == DOC.replace("old text\n", "new a\n").replace("<!-- begin: b -->\n", "<!-- begin: b -->\nnew b\n")
    assert dt.rewrite(p, run=None) == ["a", "b"]   # a second run gives the same text
    assert p.read_text().count("new a") == 1


def test_unknown_or_unclosed_block_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(dt, "BLOCKS", {"a": lambda run: "x\n"})
    p = tmp_path / "doc.md"
    p.write_text(DOC)                              # block b has no generator
    with pytest.raises(ResultsError):
        dt.rewrite(p, run=None)
    p.write_text("<!-- begin: a -->\nno end\n")
    with pytest.raises(ResultsError):
        dt.rewrite(p, run=None)
    assert p.read_text() == "<!-- begin: a -->\nno end\n"  # left as it was


def test_run_without_values_fails(tmp_path, monkeypatch, capsys):
    run = tmp_path / "nosh_watch"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text('{"verdict": "OPEN"}')
    doc = tmp_path / "doc.md"
    doc.write_text(DOC)
    monkeypatch.setattr(sys, "argv", ["datasheet_tables.py", "--run", str(run), str(doc)])
    assert dt.main() == 1
    assert "values.csv" in capsys.readouterr().err
    assert doc.read_text() == DOC


def _fake_run(tmp_path, idd="ia_ua = 1.00000\n", flow="leakage_nw = 360.000\nleakage_slow_nw = 1500.000\n"):
    for bench, corner, text in (("idd", dt.IDD_TT, idd), ("flow", "tt", flow)):
        d = tmp_path / "spec" / bench / corner
        d.mkdir(parents=True)
        (d / "command.log").write_text(text)
    return type("R", (), {"run": tmp_path})()


def test_whole_ip_sums_analog_and_leakage(tmp_path):
    text = dt.whole_ip(_fake_run(tmp_path))
    assert "analog 1.000 uA" in text and "= 0.300 uA" in text and "= 1.300 uA" in text
    assert "1500.0 nW" in text


def test_whole_ip_fails_without_a_figure(tmp_path):
    with pytest.raises((ResultsError, KeyError)):
        dt.whole_ip(_fake_run(tmp_path, flow="leakage_nw = 360.000\n"))


def test_only_rewrites_the_named_blocks(tmp_path, monkeypatch):
    monkeypatch.setattr(dt, "BLOCKS", {"a": lambda run: "new a\n", "b": lambda run: "new b\n"})
    p = tmp_path / "doc.md"
    p.write_text(DOC)
    assert dt.rewrite(p, run=None, only=["b"]) == ["b"]
    assert "old text" in p.read_text() and "new b" in p.read_text() and "new a" not in p.read_text()


def test_only_needs_a_label_and_known_blocks(tmp_path, monkeypatch, capsys):
    doc = tmp_path / "doc.md"
    doc.write_text(DOC)
    monkeypatch.setattr(sys, "argv", ["datasheet_tables.py", "--run", str(tmp_path), "--only", "supply", str(doc)])
    assert dt.main() == 1 and "--label" in capsys.readouterr().err
    monkeypatch.setattr(sys, "argv", ["datasheet_tables.py", "--run", str(tmp_path), "--label", "x", "--only",
                                      "nosuch", str(doc)])
    assert dt.main() == 1 and "nosuch" in capsys.readouterr().err
    assert doc.read_text() == DOC
