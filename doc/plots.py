# ----------------------------------------------------------------------------
# doc/plots.py: the datasheet's curves from a sign-off run
# ----------------------------------------------------------------------------
"""make plots [RUN=folder LABEL=text]: doc/nosh_f_arrhenius.png and doc/nosh_e0_error.png."""

import argparse
import datetime
import math
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nosh.arrhenius import K_EV, ZERO_C_K, fit_e0  # noqa: E402
from nosh.results import (TRACK_BENCHES, ResultsError, bench_netlist, benches_netlist, by_target,  # noqa: E402
                          e0_trim, read_model_f, read_values, track_points, value_at)

SIZE, DPI = (8.0, 5.0), 100          # 800 x 500 px
COLOURS = {0.05: "tab:blue", 0.10: "tab:green", 0.15: "tab:red"}
CORNERS = (("tt", "tt", ""), ("slow", "slow", ""), ("fast", "fast", ""),
           ("fast, 1.08 V", "fast", "_fast_lv"))
E0_DIRS = {"": None, "_fast_lv": "fast_vdd_1.08_vddd_1.08"}


def inv_kt(tc):
    return 1.0 / (K_EV * (tc + ZERO_C_K))


def footer(fig, text: str):
    lines = textwrap.wrap(text, 150)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=7, va="bottom")
    fig.tight_layout(rect=(0, 0.025 * len(lines) + 0.01, 1, 1))


def save(fig, path: Path):
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    print(f"{path}: {path.stat().st_size // 1024} kB")


def plot_arrhenius(run: Path, label: str, out: Path):
    """ln f against 1/kT: the transistors' points (track benches, tt) and the model's lines (model_f.csv)."""
    pts = by_target(track_points(run, "tt"))
    model_csv = run / "spec" / "model" / "tt" / "model_f.csv"
    model = by_target(read_model_f(model_csv)) if model_csv.is_file() else None
    fig, ax = plt.subplots(figsize=SIZE)
    for t, g in pts.items():
        c = COLOURS.get(round(t, 2), "k")
        x, y = [inv_kt(p.temp_c) for p in g], [math.log(p.f_hz) for p in g]
        e0 = fit_e0([p.temp_c for p in g], [p.f_hz for p in g]).e0_ev
        ax.plot(x, y, "o", color=c, label=f"{t:.2f} eV, code {g[0].code} (E0 from f {e0:.4f} eV)")
        m = model.get(t) if model is not None else None
        if m is not None:
            ax.plot([inv_kt(p.temp_c) for p in m], [math.log(p.f_hz) for p in m], "-", color=c,
                    label=None if m[0].code == g[0].code else f"{t:.2f} eV: model at code {m[0].code}")
        else:
            fit = fit_e0([p.temp_c for p in g], [p.f_hz for p in g])
            xs = [min(x), max(x)]
            ax.plot(xs, [math.log(fit.prefactor) - fit.e0_ev * xx for xx in xs], "--", color=c, lw=1)
    missing = sorted(t for t in pts if model is None or t not in model)
    src = "lines: the model's f (model bench, tt, model_f.csv)" if not missing else \
        "dashed: least-squares lines through the points (no model line in this run at " + \
        ", ".join(f"{t:.2f}" for t in missing) + " eV)"
    if model is not None and missing:
        src = "solid lines: the model's f (model bench, tt, model_f.csv); " + src
    ax.set_xlabel("1/kT (1/eV)")
    ax.set_ylabel("ln(f / 1 Hz)")
    top = ax.secondary_xaxis("top", functions=(lambda x: 1.0 / (K_EV * x) - ZERO_C_K,
                                               lambda t: 1.0 / (K_EV * (t + ZERO_C_K))))
    top.set_xlabel("temperature (C)")
    top.set_xticks([-20, 2.5, 25, 47.5, 70])
    ax.set_title("Oscillator frequency against 1/kT, typical corner", fontsize=11)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8, loc="center right", bbox_to_anchor=(1.0, 0.66))
    footer(fig, f"Points: transistors ({benches_netlist(run, TRACK_BENCHES, 'at tt')}); {src}. Run: {label}.")
    save(fig, out)


def plot_e0_error(run: Path, label: str, out: Path):
    """The e0 bench's E0 error after trim by corner and code, with the limit (10 %) and stretch (6 %) lines."""
    values = read_values(run / "spec" / "values.csv")
    fig, ax = plt.subplots(figsize=SIZE)
    for k, (tag, t) in enumerate((("005", 0.05), ("010", 0.10), ("015", 0.15))):
        xs, ys = [], []
        for i, (name, corner, suffix) in enumerate(CORNERS):
            y = value_at(values, f"e0_{tag}{suffix}", corner)
            code = e0_trim(run, E0_DIRS.get(suffix) or corner)[tag][0]
            xs.append(i + (k - 1) * 0.18)
            ys.append(y)
            ax.annotate(str(code), (xs[-1], y), textcoords="offset points", xytext=(0, 6), ha="center", fontsize=7)
        ax.plot(xs, ys, "o", color=COLOURS[t], label=f"{t:.2f} eV")
    for lim, style, text in ((10, "-", "limit"), (6, ":", "stretch")):
        for s in (-1, 1):
            ax.axhline(s * lim, color="k", ls=style, lw=1)
        ax.text(len(CORNERS) - 0.5, lim + 0.3, f"{text} +-{lim} %", fontsize=7, ha="right")
    ax.axhline(0, color="grey", lw=0.5)
    ax.set_xticks(range(len(CORNERS)), [c[0] for c in CORNERS])
    ax.set_xlim(-0.5, len(CORNERS) - 0.5)
    ax.set_ylim(-12, 12)
    ax.set_ylabel("E0 error after trim (%)")
    ax.set_title("E0 error by corner and target (trimmed code beside each point)", fontsize=11)
    ax.grid(True, axis="y", alpha=0.3)
    ax.legend(fontsize=8, loc="lower right")
    footer(fig, f"Bench e0 (rows e0_*, e0_*_fast_lv), {bench_netlist(run, 'e0')}. Run: {label}.")
    save(fig, out)


def default_label(run: Path) -> str:
    v = run / "spec" / "values.csv"
    day = datetime.date.fromtimestamp(v.stat().st_mtime).isoformat() if v.is_file() else "no date"
    return f"signoff run in {run} ({day})"


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--run", default=str(ROOT / "build" / "signoff" / "nosh_watch"))
    ap.add_argument("--label", default="")
    ap.add_argument("--out", default=str(ROOT / "doc"))
    a = ap.parse_args()
    run, out = Path(a.run).resolve(), Path(a.out).resolve()
    label = a.label or default_label(run)
    try:
        plot_arrhenius(run, label, out / "nosh_f_arrhenius.png")
        plot_e0_error(run, label, out / "nosh_e0_error.png")
    except (ResultsError, OSError) as e:
        print(f"doc/plots.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
