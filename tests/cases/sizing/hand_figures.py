"""The sizing figures measured by hand, for crates/skaff/tests/sizing.rs: runs one hand deck of
tests/cases with ngspice (not the tool's runner) and fits what needs a fit with numpy (not the
tool's fit or solver). Prints one line a figure, 'hand NAME VALUE' or 'weq TYPE N W_UM WEQ_UM'.

usage: $PYTHON_EXE hand_figures.py alpha DECK RUN_DIR   (tests/cases/alpha/{nmos,pmos}_0v3.sp)
       $PYTHON_EXE hand_figures.py weq DECK RUN_DIR     (tests/cases/sizing/dfr_1_weq_0v3.sp)
Needs PDK_ROOT and PDK. Exit 0 with the figures, 1 with a line 'error: ...' naming the deck.
"""
import os
import re
import shutil
import subprocess
import sys

# One thread, as every run on the shared machine: numpy's BLAS would start one a core.
for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_var] = "1"
import numpy as np  # noqa: E402

# Width of the ratio ladder's 2-stacks, um (the tool's ratio bench: 2 um total).
RATIO_TOTAL_UM = 2.0


def fail(msg):
    print(f"error: {msg}")
    sys.exit(1)


def run_ngspice(deck, run_dir):
    """Runs DECK in RUN_DIR with the kit's .spiceinit (one thread); returns {name: value}."""
    os.makedirs(run_dir, exist_ok=True)
    kit = os.path.join(os.environ["PDK_ROOT"], os.environ["PDK"], "libs.tech", "ngspice", ".spiceinit")
    with open(kit) as f, open(os.path.join(run_dir, ".spiceinit"), "w") as out:
        out.write(f.read() + "\nset num_threads=1\n")
    name = os.path.basename(deck)
    shutil.copy(deck, os.path.join(run_dir, name))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", name], cwd=run_dir, capture_output=True, text=True, env=env)
    text = run.stdout + run.stderr
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.I) or "Could not find" in line or "singular matrix" in line:
            fail(f"ngspice {deck}: {line.strip()}")
    if run.returncode != 0:
        fail(f"ngspice {deck} exited with {run.returncode}")
    values = {}
    for line in run.stdout.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w#().]*)\s*=\s*([-+0-9.eE]+)", line)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
    return values


def need(values, name, deck):
    if name not in values:
        fail(f"ngspice {deck}: no value '{name}'")
    return values[name]


def alpha_figures(deck, run_dir):
    v = run_ngspice(deck, run_dir)
    out = {k: need(v, k, deck) for k in ("vdd_deck", "alpha_bench", "m", "eta", "alpha_closed")}
    # The ratio ladder: current of each 2-stack by its rail-side width.
    ladder = sorted((int(m.group(1)) / 1000.0, abs(x)) for k, x in v.items() if (m := re.fullmatch(r"i\(vr(\d{4})\)", k)))
    if len(ladder) < 6:
        fail(f"{deck}: ratio ladder has {len(ladder)} points, needs at least 6")
    w_rail = np.array([p[0] for p in ladder])
    ln_i = np.log([p[1] for p in ladder])
    equal = [x for w, x in ladder if abs(w - RATIO_TOTAL_UM / 2) < 1e-9]
    if not equal:
        fail(f"{deck}: ratio ladder has no 1:1 stack (rail width {RATIO_TOTAL_UM / 2} um)")
    # Least squares: quartic of ln I over the rail width.
    poly = np.polyfit(w_rail, ln_i, 4)
    r = np.sqrt(out["alpha_bench"])
    w_at_r = RATIO_TOTAL_UM * r / (1 + r)
    if not (w_rail[0] <= w_at_r <= w_rail[-1]):
        fail(f"{deck}: the sqrt(alpha) rail width {w_at_r:.4f} um lies outside the ladder {w_rail[0]}-{w_rail[-1]} um")
    out["ratio_sqrt_alpha"] = r
    out["gain_sim"] = float(np.exp(np.polyval(poly, w_at_r)) / equal[0] - 1)
    grid = np.linspace(w_rail[0], w_rail[-1], 40001)
    best = grid[np.argmax(np.polyval(poly, grid))]
    out["ratio_sim_best"] = best / (RATIO_TOTAL_UM - best)
    # The paper's 2-stack current Wt Wr / (alpha Wt + Wr) at 2 um total, maximised on a grid.
    wr = np.linspace(0.001, RATIO_TOTAL_UM - 0.001, 199901)
    wt = RATIO_TOTAL_UM - wr
    a = out["alpha_bench"]
    model = wt * wr / (a * wt + wr)
    out["gain_closed"] = float(model.max() / (1.0 / (a + 1.0)) - 1)
    for k, x in out.items():
        print(f"hand {k} {x:.6g}")


def weq_figures(deck, run_dir):
    v = run_ngspice(deck, run_dir)
    print(f"hand vdd_deck {need(v, 'vdd_deck', deck):.6g}")
    stacks = {m.group(1): abs(x) for k, x in v.items() if (m := re.fullmatch(r"vst_([np]\d_\d{4})#branch", k))}
    if not stacks:
        fail(f"{deck}: no stack ammeters Vst_...")
    for key, i_stack in sorted(stacks.items()):
        ladder = sorted((int(m.group(1)) / 1000.0, abs(x)) for k, x in v.items() if (m := re.fullmatch(rf"vld_{key}_(\d{{4}})#branch", k)))
        if len(ladder) < 3:
            fail(f"{deck}: stack {key} has {len(ladder)} ladder devices, needs at least 3")
        ln_w = np.log([p[0] for p in ladder])
        ln_i = np.log([p[1] for p in ladder])
        if not (ln_i.min() < np.log(i_stack) < ln_i.max()):
            fail(f"{deck}: stack {key} carries {i_stack:.4e} A, outside its ladder {np.exp(ln_i.min()):.4e}-{np.exp(ln_i.max()):.4e} A")
        # Least squares: quadratic of ln I over ln W; its root at the stack's current inside the ladder.
        poly = np.polyfit(ln_w, ln_i, 2)
        poly[-1] -= np.log(i_stack)
        roots = [x.real for x in np.roots(poly) if abs(x.imag) < 1e-12 and ln_w.min() <= x.real <= ln_w.max()]
        if len(roots) != 1:
            fail(f"{deck}: stack {key}: {len(roots)} widths inside the ladder carry its current")
        t, n, w = key[0], int(key[1]), int(key[3:]) / 1000.0
        print(f"weq {t.upper()} {n} {w:.3f} {np.exp(roots[0]):.6f}")


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("alpha", "weq"):
        fail("usage: hand_figures.py alpha|weq DECK RUN_DIR")
    kind, deck, run_dir = sys.argv[1:4]
    if not os.path.isfile(deck):
        fail(f"no deck {deck}")
    for var in ("PDK_ROOT", "PDK"):
        if var not in os.environ:
            fail(f"{var} is not set")
    (alpha_figures if kind == "alpha" else weq_figures)(deck, run_dir)


if __name__ == "__main__":
    main()
