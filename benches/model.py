# ----------------------------------------------------------------------------
# benches/model.py: the model against the transistors, and its ntot
# ----------------------------------------------------------------------------
"""Rows model_f_m20, model_f_27, model_f_70, model_ntot (n = 3) and model_ntot_n1, _n2, _n4 (doc/design-notes.md,
"Model"); writes nosh_afe.params and model_f.csv in $SIGNOFF_DIR for the datasheet."""

import sys
from concurrent.futures import ThreadPoolExecutor

from nosh import bench, model_params, model_run
from nosh.arrhenius import err_pct
from nosh.core_e0 import FIT_TEMPS_C
from nosh.osc import frequency
from nosh.sim import Sim, SimError

F_TEMPS_C = (-20.0, 27.0, 70.0)
NTOT_TEMPS_C = (-20.0, -5.0, 10.0, 25.0, 40.0, 55.0, 70.0)
NTOT_WINDOWS = 2      # 60 s windows at each temperature
NTOT_TARGET_EV = 0.45
NTOT_E0_EV = 0.15     # the other modes' targets are n E0
NTOT_MODES = (1, 2, 4)
CHAIN_PERIODS = 9     # expected periods a chain run (about 6 measured after the start-up edges)
IREF_A = model_params.IREF0_A


def main() -> int:
    sim = Sim.from_env()
    d = sim.workdir
    b = model_params.collect(sim, "trim")
    p = b.params
    pfile = d / "nosh_afe.params"
    pfile.write_text(model_params.format_params(p))
    print(model_params.report(b))
    code = b.codes[0.15]

    # the transistors: the whole chain at the trimmed 0.15 eV code, the three temperatures side by side (one
    # ngspice run a thread, each in its own folder)
    def chain_at(tc: float):
        rows = b.core[code].rows["iout"]
        i_dc = rows[FIT_TEMPS_C.index(tc)] if tc in FIT_TEMPS_C else p.iout_a(code, tc)
        # f alone: ngspice stops here more often than once a period (N1), so no whole period may lie inside one
        # piece, which the current means need; the edges, and so f, are joined across the pieces
        return frequency(sim, code, tc, i_dc, name=f"chain_t{tc:+06.1f}", run_periods=CHAIN_PERIODS,
                         currents=False), i_dc

    with ThreadPoolExecutor(max_workers=len(F_TEMPS_C)) as ex:
        chains = list(ex.map(chain_at, F_TEMPS_C))
    f_tr = {}
    for tc, (r, i_dc) in zip(F_TEMPS_C, chains):
        print(f"# chain code {code} {tc:6.1f} C: f {r.f_hz:.5g} Hz, I_OUT {i_dc:.4e} A (DC) "
              f"({r.periods} periods, {r.pieces} piece(s))")
        f_tr[tc] = r.f_hz

    # the model: the three codes at the fit temperatures, and the 0.15 eV code at 27 C
    cases = [(c, tc, p.vdda0, IREF_A) for c in b.codes.values() for tc in FIT_TEMPS_C]
    cases += [(code, tc, p.vdda0, IREF_A) for tc in F_TEMPS_C if tc not in FIT_TEMPS_C]
    pts = model_run.points(pfile, cases, d / "model_points")
    for c, tc, i, f in pts:
        want = p.f_hz(c, tc)
        if abs(f / want - 1) > 1e-6:
            raise SimError(f"the model gives {f:.6g} Hz at code {c}, {tc} C; its equations give {want:.6g} Hz")
    f_model = {(c, tc): (i, f) for c, tc, i, f in pts}
    for tc, name in zip(F_TEMPS_C, ("m20", "27", "70")):
        fm = f_model[(code, tc)][1]
        print(f"# model code {code} {tc:6.1f} C: f {fm:.5g} Hz against {f_tr[tc]:.5g} Hz")
        print(f"f_err_{name}_pct = {err_pct(fm, f_tr[tc]):.4f}")

    target = {c: t for t, c in b.codes.items()}
    lines = ["code,target_ev,temp_c,iout_model_a,f_model_hz,f_transistor_hz"]
    for c, tc, _, _ in cases:
        i, f = f_model[(c, tc)]
        ftr = f"{f_tr[tc]:.6g}" if c == code and tc in f_tr else ""
        lines.append(f"{c},{target[c]:.2f},{tc:g},{i:.6e},{f:.6e},{ftr}")
    (d / "model_f.csv").write_text("\n".join(lines) + "\n")

    # ntot: 60 s windows of the model's counts into the accumulator, n = 3 (the locked row), then n = 1, 2, 4
    cnt_top = 1.05 * 60.0 * max(p.f_hz(code, tc) for tc in NTOT_TEMPS_C)
    # n = 3 keeps its shift rule (no left shift), so the locked row's figure is as before the modes; a mode that
    # cannot be run (an accumulator without nsel[1:0] and the signed shift) gives no figure and says why on stderr,
    # and its row fails as not measured, while the other rows keep their figures.
    failed = []
    for n in (3,) + NTOT_MODES:
        try:
            ntot_case(n, pfile, p, code, cnt_top, d)
        except (SimError, ValueError) as e:
            if n == 3:
                raise
            failed.append(n)
            print(f"model: ntot at n = {n}: {e}", file=sys.stderr)
    if failed:
        print(f"# ntot: no figure at n = {', '.join(map(str, failed))} (see stderr)")
    return 0


def ntot_case(n: int, pfile, p, code: int, cnt_top: float, d) -> None:
    """ntot at power n: the model's windows into the accumulator, each step against its equation."""
    ashift = model_run.choose_ashift(cnt_top, n, left=(n != 3))
    win = model_run.ntot(pfile, code, p.vdda0, NTOT_TEMPS_C, ashift, NTOT_WINDOWS,
                         d / ("model_ntot" if n == 3 else f"model_ntot_n{n}"), n=n)
    inc = model_run.increments(win)
    model_run.check_increments(win, n, ashift)
    for tc, cnt, acc in win:
        print(f"# ntot n = {n} {tc:6.1f} C: window count {cnt}, acc {acc}")
    e_tot = model_run.ntot_ev(inc)
    print(f"# ntot n = {n}: code {code}, ashift {ashift}, {NTOT_WINDOWS} windows of 60 s at each of "
          + ", ".join(f"{t:g}" for t in NTOT_TEMPS_C) + " C; increments "
          + f"{int(min(inc.values())).bit_length()} to "
          + f"{int(max(inc.values())).bit_length()} bits")
    if n == 3:
        print(f"ntot_ev = {e_tot:.6f}")
        print(f"ntot_err_pct = {err_pct(e_tot, NTOT_TARGET_EV):.4f}")
    else:
        print(f"ntot_n{n}_ev = {e_tot:.6f}")
        print(f"ntot_n{n}_err_pct = {err_pct(e_tot, n * NTOT_E0_EV):.4f}")


if __name__ == "__main__":
    bench.run("model", main)
