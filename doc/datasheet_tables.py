# ----------------------------------------------------------------------------
# doc/datasheet_tables.py: the figure tables of the datasheet and README
# ----------------------------------------------------------------------------
"""make datasheet [RUN=folder LABEL=text]: rewrites only what lies between <!-- begin: NAME --> and <!-- end: NAME -->."""

import argparse
import datetime
import functools
import re
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nosh.results import (ResultsError, bench_figures, by_target, e0_trim, read_model_f, read_pending,  # noqa: E402
                          bench_netlist, read_faults, read_rows, read_table_md, read_track_log, read_values,
                          read_verdict, bench_log, values_of)
from nosh.settings import N_MODES, choose, f_at  # noqa: E402
from nosh.spiceout import read_figures  # noqa: E402

E0_CORNERS = (("tt", "tt"), ("slow", "slow"), ("fast", "fast"), ("fast, 1.08 V", "fast_vdd_1.08_vddd_1.08"))
TARGETS = (("005", 0.05), ("010", 0.10), ("015", 0.15))
SHELF_DAYS = (7, 30, 365)
T_COLD_C, T_REF_C, T_HOT_C = -20.0, 5.0, 70.0
# What each bench of nosh_watch simulated is read from its run folder's cells.spice (bench_netlist); these benches
# report a figure of the model, the logic or the flow, whatever cells their folders list.
NOT_NETLIST = {"model": "model", "logic": "RTL", "flow": "routed logic (flow/)"}
# Benches whose figure comes from the transistors and the logic co-simulated.
WITH_RTL = ("chain",)
# The configurations run beside nosh_watch (make signoff), each in its own folder beside nosh_watch's, and what their
# benches simulate.
SIDE = {"nosh_core": "extracted core and ring", "nosh_ladder": "extracted ladder", "nosh_cco": "extracted ring",
        "nosh_analog": "joined part, extracted whole"}
IDD_TT = "tt_temp_27_vdd_1.2_vddd_1.2"   # row idd's run at tt: 27 C, 1.2 V (the whole-IP budget's corner)
VDD_TT = 1.2
BLOCK = re.compile(r"(<!-- begin: (\w+) -->\n)(.*?)(<!-- end: \2 -->)", re.S)


def fmt(x: float) -> str:
    x = x + 0.0                                       # -0.0 -> 0.0
    if x == int(x) and abs(x) < 1e12:
        return f"{int(x):,}"
    return f"{x:.4g}" if abs(x) < 1e4 else f"{x:,.0f}"


def limit_text(r) -> str:
    parts = ([f"at least {fmt(r.lo)}"] if r.lo is not None else []) + \
            ([f"at most {fmt(r.hi)}"] if r.hi is not None else [])
    return ", ".join(parts) + (f" {r.unit}" if r.unit else "")


class Run:
    """The figures of one run: nosh_watch's folder, and the side configurations' folders beside it; each is read
    when a block first asks for it (a block of one bench's folders needs only that folder)."""

    def __init__(self, run: Path, label: str):
        self.run, self.core, self.label = run, run.parent / "nosh_core", label
        self.dirs = {"nosh_watch": run, **{c: run.parent / c for c in SIDE}}

    @functools.cached_property
    def values(self):
        return [v for d in self.dirs.values() for v in read_values(d / "spec" / "values.csv")]

    @functools.cached_property
    def table(self):
        return {k: v for d in self.dirs.values() for k, v in read_table_md(d / "spec" / "table.md").items()}

    @functools.cached_property
    def rows(self):
        return [r for c in self.dirs for r in read_rows(Path(f"signoff/{c}.toml"), ROOT)]

    @functools.cached_property
    def pending(self):
        return read_pending(ROOT / "signoff" / "pending")

    @functools.cached_property
    def verdict(self):
        return {c: read_verdict(d / "report.json") for c, d in self.dirs.items()}

    @functools.cached_property
    def faults(self):
        return {c: read_faults(d / "report.json") for c, d in self.dirs.items()}

    def netlist(self, bench: str) -> str:
        """What `bench` simulated in this run: the words of its run folders' cells.spice (every corner's, which must
        agree, or each corner's words are given), or the fixed words of a bench whose figure is the model's, the
        logic's or the flow's."""
        if bench in NOT_NETLIST:
            return NOT_NETLIST[bench]
        if not (self.run / "spec" / bench).is_dir():
            return "not in this run"
        return bench_netlist(self.run, bench) + (", RTL" if bench in WITH_RTL else "")

    def figures(self, r) -> str:
        vs = values_of(self.values, r.name)
        if not vs:
            return ""
        out = []
        for v in vs:
            s = f"{re.sub(r' vddd=[0-9.]+', '', v.where)}: {fmt(v.value)}"
            if r.bench == "e0":
                m = re.fullmatch(r"e0\.err_(\d+)_pct", r.figure)
                d = v.where.split()[0] if " " not in v.where else "_".join(v.where.replace("=", " ").split())
                s += f" (code {e0_trim(self.run if r.config == 'nosh_watch' else self.core, d)[m.group(1)][0]})"
            out.append(s)
        return "; ".join(out) + (f" {vs[0].unit}" if vs[0].unit else "")

    def status(self, r) -> str:
        t = self.table.get(r.about)
        key = f"{r.config}:spec:{r.name}"
        if key in self.pending and (t is None or not t["Status"].startswith("met")):
            return f"pending: {self.pending[key]}"
        return t["Status"] if t else "not in this run's table"


def block_results(run: Run) -> str:
    out = [f"*Generated by doc/datasheet_tables.py (make datasheet) from {run.label}*", "",
           "Verdicts of that run: " + ", ".join(f"{c} SIGNOFF {v}" for c, v in run.verdict.items())
           + ". Every row of signoff/nosh_watch.toml and of the configurations beside it (locked rows and project "
           "rows). The status is signoff's own words; the netlist column says what each bench simulated (its run "
           "folder's cells.spice).", "",
           "| row | figure at each corner | limit | netlist | status |", "|---|---|---|---|---|"]
    for r in run.rows:
        name = f"{r.name} ({r.config})" if r.config != "nosh_watch" else r.name
        name += " (stretch)" if r.stretch else ""
        out.append(f"| {name} | {run.figures(r) or '-'} | {limit_text(r)} | "
                   f"{SIDE.get(r.config) or run.netlist(r.bench)} | {run.status(r)} |")
    faults = "; ".join(f"{n} ({c}) {st}" for c, fs in run.faults.items() for n, st in fs) or "none in this run"
    out += ["", f"Planted faults (tests/faults/, [[fault]] entries; 'pass' is signoff's: the fault was caught): {faults}."]
    out += ["", whole_ip(run)]
    return "\n".join(out) + "\n"


def whole_ip(run: Run) -> str:
    """Analog plus logic leakage at tt, 27 C, 1.2 V: row idd's analog current plus the logic's leakage at the typical
    Liberty (1.20 V, 25 C) over 1.2 V (the logic's switching current is not simulated, so not in the sum); and the
    leakage at the slow Liberty, the bound for hot storage."""
    ia = bench_figures(run.run, "idd", IDD_TT)["ia_ua"]
    flow = bench_figures(run.run, "flow", "tt")
    il = flow["leakage_nw"] * 1e-3 / VDD_TT
    return (f"Analog plus logic leakage at tt, 27 C, 1.2 V, typical 0.05 eV code: analog {ia:.3f} uA (row idd) + "
            f"logic leakage {flow['leakage_nw']:.1f} nW / 1.2 V = {il:.3f} uA (bench flow, typical Liberty, 1.20 V, "
            f"25 C) = {ia + il:.3f} uA, against the budget of 1.45 uA and the headline's 1.5 uA; the logic's "
            f"switching current is not included (not simulated). The logic's leakage at the slow Liberty (1.08 V, "
            f"125 C), the bound for hot storage: {flow['leakage_slow_nw']:.1f} nW.")


def block_electrical(run: Run) -> str:
    out = [f"*Generated by doc/datasheet_tables.py (make datasheet) from {run.label}*", "",
           "| parameter | figure at each corner | limit | from |", "|---|---|---|---|"]
    for r in run.rows:
        if r.stretch or r.config != "nosh_watch":
            continue
        fig = run.figures(r)
        if not fig:
            pend = run.pending.get(f"{r.config}:spec:{r.name}")
            fig = f"pending: {pend}" if pend else "not measured in this run"
        out.append(f"| {r.about} ({r.name}) | {fig} | {limit_text(r)} | {run.netlist(r.bench)} |")
    return "\n".join(out) + "\n"


def block_e0_codes(run: Run) -> str:
    out = [f"*Generated by doc/datasheet_tables.py (make datasheet) from the e0 bench's logs of {run.label}*", "",
           "| corner | 0.05 eV: code, E0, error | 0.10 eV: code, E0, error | 0.15 eV: code, E0, error |",
           "|---|---|---|---|"]
    for name, folder in E0_CORNERS:
        t = e0_trim(run.run, folder)
        out.append(f"| {name} | " + " | ".join(f"{t[g][0]}, {t[g][1]:.4f} eV, {t[g][2]:+.2f} %" for g, _ in TARGETS)
                   + " |")
    return "\n".join(out) + "\n"


def f_source(run: Run):
    """f at the five temperatures for each target at tt: the model's (model_f.csv) where it has the target,
    otherwise the track benches' transistor runs; and a sentence saying which."""
    m = run.run / "spec" / "model" / "tt" / "model_f.csv"
    model = by_target(read_model_f(m)) if m.is_file() else {}
    pts = []
    for bench in ("track_005", "track_010", "track"):
        pts += read_track_log(bench_log(run.run, bench, "tt"), f"{bench} at tt")
    track = by_target(pts)
    groups = {t: model.get(t, track.get(t)) for t in set(model) | set(track)}
    from_track = sorted(t for t in groups if t not in model)
    if not from_track:
        return groups, "the model's f (model bench, tt, model_f.csv)"
    where = ", ".join(f"{t:.2f}" for t in from_track)
    return groups, (f"the transistors' f (track benches at tt) at {where} eV, "
                    + ("the model's f (model_f.csv) at the rest" if model else "as this run has no model_f.csv"))


def block_settings(run: Run) -> str:
    groups, src = f_source(run)
    out = [f"*Generated by doc/datasheet_tables.py (make datasheet) from {src}, {run.label}*", "",
           "| n | nsel | E0 (eV) | nE0 (eV) | shelf life at 5 C (days) | cnt at -20 C | cnt at 5 C | cnt at 70 C "
           "| ashift | thr | flag at 5 C (days) | flag held at 70 C (days) | rule not met |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for n in N_MODES:
        for _, t in TARGETS:
            g = next((v for k, v in groups.items() if abs(k - t) < 1e-9), None)
            if g is None:
                raise ResultsError(f"{src}: no {t} eV points")
            temps, f = [p.temp_c for p in g], [p.f_hz for p in g]
            for d in SHELF_DAYS:
                s = choose(f_at(temps, f, T_REF_C), f_at(temps, f, T_HOT_C), f_at(temps, f, T_COLD_C), n, d)
                out.append(f"| {n} | {s.nsel:02b} | {t:.2f} | {n * t:.2f} | {d} | {s.cnt_cold:,} | {s.cnt_ref:,} | "
                           f"{s.cnt_hot:,} | {s.ashift} | {s.thr:,} | {s.flag_days_ref:.2f} | "
                           f"{s.flag_days_hot:.2f} | {s.fails or '-'} |")
    return "\n".join(out) + "\n"


def block_logic(run: Run) -> str:
    head = f"*Generated by doc/datasheet_tables.py (make datasheet) from the flow and logic benches of {run.label}*"
    rows = []
    for bench in ("flow", "logic"):
        d = run.run / "spec" / bench
        folders = sorted(f.name for f in d.iterdir() if f.is_dir()) if d.is_dir() else []
        if not folders:
            rows.append(f"| {bench} | not in this run |")
        for corner in folders:
            for k, v in sorted(bench_figures(run.run, bench, corner).items()):
                rows.append(f"| {bench}.{k}{'' if len(folders) == 1 else f' ({corner})'} | {fmt(v)} |")
    return "\n".join([head, "", "| figure | value |", "|---|---|"] + rows + ["", whole_ip(run)]) + "\n"


OFF_GROUPS = ("iout", "id2", "id2s", "ring")
OFF_OP = re.compile(r"^# 70 C: vdda ([0-9.]+) V, .*; I_OUT (\S+) A$", re.M)
CORNER_ORDER = ("tt", "slow", "fast")


def bench_corners(run: Run, name: str) -> tuple[Path, list]:
    """The folder of bench `name` in the run and the corners it ran there, tt, slow and fast first; none fails."""
    d = run.run / "spec" / name
    corners = sorted((f.name for f in d.iterdir() if f.is_dir()) if d.is_dir() else [],
                     key=lambda c: (CORNER_ORDER.index(c) if c in CORNER_ORDER else len(CORNER_ORDER), c))
    if not corners:
        raise ResultsError(f"{d}: bench {name} is not in this run")
    return d, corners


def block_off_leakage(run: Run) -> str:
    """Bench off_leakage's figures at 70 C at each corner it ran, and what it simulated (its cells.spice)."""
    d, corners = bench_corners(run, "off_leakage")
    out = [f"*Generated by doc/datasheet_tables.py (make datasheet) from bench off_leakage of {run.label}; what it "
           f"simulated (its run folders' cells.spice): {bench_netlist(run.run, 'off_leakage')}*", "",
           "| corner, 70 C | iout | id2 | id2s | ring (five nodes) | summed | against I_OUT at the typical 0.15 eV code |",
           "|---|---|---|---|---|---|---|"]
    own = []
    for c in corners:
        f = bench_figures(run.run, "off_leakage", c)
        m = OFF_OP.search(bench_log(run.run, "off_leakage", c))
        if not m:
            raise ResultsError(f"{d / c}: no '# 70 C: vdda ... I_OUT ... A' line")
        try:
            vdda, iout = float(m.group(1)), float(m.group(2))
            parts = [f[f"leak_{g}_pa"] for g in OFF_GROUPS]
            total = f["leak_pa"]
        except (KeyError, ValueError) as e:
            raise ResultsError(f"{d / c}: no figure {e}") from None
        if not iout > 0:
            raise ResultsError(f"{d / c}: I_OUT {iout} A is not positive")
        out.append(f"| {c}, {vdda:.2f} V | " + " | ".join(f"{x:.3f} pA" for x in parts)
                   + f" | {total:.2f} pA | {100 * total * 1e-12 / iout:.2f} % of {iout * 1e9:.2f} nA |")
        if "leak_corner_temp_pa" in f:
            own.append(f"{c}: {f['leak_corner_temp_pa']:.3f} pA")
    if own:
        out += ["", "Summed at each corner's own temperature: " + "; ".join(own) + "."]
    return "\n".join(out) + "\n"


SUPPLY_ROWS = (("e0_supply_005", "e0_005_pct"), ("e0_supply_015", "e0_015_pct"), ("iout_supply", "iout_pct"))


def block_supply(run: Run) -> str:
    """Bench supply at each corner it ran (architecture 8.2 step 1): the codes trimmed at the corner's own supply,
    E0 at 1.08 and 1.32 V against the trim, I_OUT's change over the supply at -20 and 70 C, and what it simulated."""
    d, corners = bench_corners(run, "supply")
    out = [f"*Generated by doc/datasheet_tables.py (make datasheet) from bench supply of {run.label}; what it "
           f"simulated (its run folders' cells.spice): {bench_netlist(run.run, 'supply')}*", "",
           "| corner | 0.05 eV: code trimmed at the corner's supply; E0 at 1.08 / 1.32 V against it "
           "| 0.15 eV: the same | I_OUT at 1.32 V against 1.08 V, 0.15 eV code: -20 / 70 C "
           "| rows e0_supply_005 / e0_supply_015 / iout_supply (limit 2 %) | sweeps |",
           "|---|---|---|---|---|---|"]
    for c in corners:
        f = bench_figures(run.run, "supply", c)
        try:
            e0 = [f"code {int(f[f'code_{t}'])}; {f[f'e0_{t}_lv_pct']:+.2f} / {f[f'e0_{t}_hv_pct']:+.2f} %"
                  for t in ("005", "015")]
            io = f"{f['iout_m20_slope_pct']:+.2f} / {f['iout_70_slope_pct']:+.2f} %"
            rows = " / ".join(f"{f[fig]:.2f}" for _, fig in SUPPLY_ROWS) + " %"
            sweeps = f"{int(f['sweeps'])}"
        except KeyError as e:
            raise ResultsError(f"{d / c}: no figure {e}") from None
        out.append(f"| {c} | {e0[0]} | {e0[1]} | {io} | {rows} | {sweeps} |")
    return "\n".join(out) + "\n"


def block_pending(run: Run) -> str:
    out = ["*Generated by doc/datasheet_tables.py (make datasheet) from signoff/pending*", "",
           "| key | reason |", "|---|---|"]
    out += [f"| {k} | {v} |" for k, v in run.pending.items()]
    return "\n".join(out) + "\n"


def block_plot_e0(run: Run) -> str:
    return (f"*Generated by doc/datasheet_tables.py (make datasheet); the plot by doc/plots.py (make plots)*\n\n"
            f"![E0 error by corner](nosh_e0_error.png)\n\n*E0 error after trim at each corner and target, with the limit "
            f"and stretch lines: bench e0 of {run.label}.*\n")


def block_plot_f(run: Run) -> str:
    m = run.run / "spec" / "model" / "tt" / "model_f.csv"
    src = "the model's lines (model bench, model_f.csv; the plot's footer names any target it lacks)" if m.is_file() \
        else "least-squares lines through them (the run has no model_f.csv)"
    return (f"*Generated by doc/datasheet_tables.py (make datasheet); the plot by doc/plots.py (make plots)*\n\n"
            f"![ln f against 1/kT](nosh_f_arrhenius.png)\n\n*The oscillator's frequency against 1/kT at the three "
            f"typical codes: the transistors' points (track benches at tt) and {src}, from {run.label}.*\n")


BLOCKS = {"results": block_results, "electrical": block_electrical, "e0_codes": block_e0_codes,
          "settings": block_settings, "logic": block_logic,
          "pending": block_pending, "off_leakage": block_off_leakage, "supply": block_supply, "plot_e0": block_plot_e0, "plot_f": block_plot_f}


def rewrite(path: Path, run: Run, only=None) -> list:
    """Rewrites every marked block of `path` from `run`, or only the blocks named in `only` (the others stay as
    they are); returns the names of the blocks rewritten."""
    text = path.read_text()
    done, seen = [], []

    def sub(m):
        name = m.group(2)
        if name not in BLOCKS:
            raise ResultsError(f"{path}: no generator for block {name}")
        seen.append(name)
        if only is not None and name not in only:
            return m.group(0)
        done.append(name)
        body = BLOCKS[name](run)
        body = "".join(ln if ln.startswith(("|", "!")) or len(ln) <= 119 else textwrap.fill(ln, 118) + "\n"
                       for ln in body.splitlines(keepends=True))
        return m.group(1) + body + m.group(4)

    new = BLOCK.sub(sub, text)
    if text.count("<!-- begin: ") != len(seen):
        raise ResultsError(f"{path}: a begin mark without its end mark")
    path.write_text(new)
    return done


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--run", default=str(ROOT / "build" / "signoff" / "nosh_watch"))
    ap.add_argument("--label", default="")
    ap.add_argument("--only", nargs="+", metavar="BLOCK",
                    help="rewrite only these blocks, from a folder that may hold only their benches (give --label)")
    ap.add_argument("files", nargs="*", default=[str(ROOT / "doc" / "datasheet.md"), str(ROOT / "README.md")])
    a = ap.parse_args()
    run_dir = Path(a.run).resolve()
    try:
        if a.only and not a.label:
            raise ResultsError("--only needs --label, the words that name the runs")
        unknown = [b for b in a.only or () if b not in BLOCKS]
        if unknown:
            raise ResultsError(f"no generator for block {', '.join(unknown)}")
        label = a.label or f"signoff run in {run_dir} " \
            f"({datetime.date.fromtimestamp((run_dir / 'report.json').stat().st_mtime).isoformat()})"
        run = Run(run_dir, label)
        if not a.only:  # the whole run is read before any file is written
            run.values, run.table, run.rows, run.pending, run.verdict, run.faults  # noqa: B018
        for f in a.files:
            print(f"{f}: {', '.join(rewrite(Path(f), run, a.only)) or 'no blocks'}")
    except (ResultsError, OSError, ValueError) as e:
        print(f"doc/datasheet_tables.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
