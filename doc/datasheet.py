#!/usr/bin/env python3
"""The datasheet's model curves: energy per access against access rate, and the standby leakage
and the retention current against temperature, from the real-number model alone
(rtl/cavsel_model.sv in Icarus), with the parameters the model bench wrote at each corner.

    python3 doc/datasheet.py [RUN_FOLDER ...]      (make datasheet)

Parameters: RUN_FOLDER/model/CORNER/model.params, from `make model-params` (build/model_params,
the model bench at every corner) or a sign-off run (build/signoff/cavsel/spec); the first folder
that holds a corner is used. Writes doc/img/model_energy_rate.png,
doc/img/model_leakage_temp.png (standby and retention side by side) and doc/model_curves.csv,
and prints the points.

Energy against rate: the controller reads two words of inverse data in turn (addresses 21 and 22,
every Q bit changes each read), with idle cycles between reads; the energy per access is the
model's whole account (each access's terms with its pins' changes and CE's rise and fall where
the reads are not back to back, V I_leak over all the time) between the
second and the last precharge release, over the accesses between them, and the rate is one over
their mean spacing. Leakage: the model's I_leak (RET low) and I_ret (RET high, the array ground
raised) at each temperature, -40 to 85 C by 5 C, drawn side by side on one scale.
"""
from __future__ import annotations

import csv
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
RATES_HZ = [1e3, 1e4, 1e5, 1e6, 1e7]
T_CLK_NS = 25.0
READS = 6


def params_for(corner: str, folders: list[Path]) -> Path | None:
    for f in folders:
        p = f / "model" / corner / "model.params"
        if p.exists():
            return p
    return None


def build(work: Path) -> Path:
    vvp = work / "tb_model.vvp"
    src = [ROOT / "rtl/cavsel_ctrl.sv", ROOT / "rtl/cavsel_model.sv",
           ROOT / "benches/rtl/cavsel_host.sv", ROOT / "benches/rtl/tb_model.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "tb_model", "-o", str(vvp), *map(str, src)],
                   check=True, capture_output=True)
    return vvp


def run(vvp: Path, work: Path, prog: str, params: Path, extra: list[str] = ()) -> str:
    (work / "rate.prog").write_text(prog)
    r = subprocess.run(["vvp", "-n", str(vvp), "+prog:rate.prog", f"+params={params}",
                        f"+mem={ROOT / 'tests/cases/cells_mem.hex'}", *extra],
                       cwd=work, capture_output=True, text=True)
    out = r.stdout + r.stderr
    if r.returncode != 0 or re.search(r"^(VVP )?ERROR|^Error", out, re.M) or " 0 read errors" not in out \
            and "program done" in out:
        raise SystemExit(f"model run failed:\n{out[-2000:]}")
    return out


def energy_at_rate(vvp: Path, work: Path, params: Path, rate: float) -> tuple[float, float]:
    idle = max(0, round(1e9 / rate / T_CLK_NS) - 4)
    lines = []
    for k in range(READS):
        lines.append(f"R {21 + (k % 2)} {'a' if k % 2 == 0 else '5'}")
        if idle and k < READS - 1:
            lines.append(f"I {idle}")
    # a last read back to back: the bench host ends a program as soon as its last access is taken
    # when that access follows an idle gap (doc/failures.md), which would cut the sixth read short
    lines.append("R 21 a")
    out = run(vvp, work, "\n".join(lines) + "\n", params)
    marks = [(float(a), float(b)) for a, b in re.findall(r"model mark t_ns=(\S+) e_total_pj=(\S+)", out)]
    if len(marks) != READS + 1:
        raise SystemExit(f"{len(marks)} accesses in the rate run, {READS + 1} expected")
    (t0, e0), (t1, e1) = marks[1], marks[READS - 1]
    n = READS - 2
    return 1e9 / ((t1 - t0) / n), (e1 - e0) / n


def leakage_at(vvp: Path, work: Path, params: Path, temp: float) -> tuple[float, float]:
    """The model's standby leakage and retention current at temp (nA)."""
    out = run(vvp, work, "# no access\n", params, [f"+temp={temp}", "+tend=1"])
    m = re.search(r"standby_na=(\S+).*retention_na=(\S+)", out)
    if m is None:
        raise SystemExit(f"no standby or retention figure:\n{out[-1000:]}")
    return float(m.group(1)), float(m.group(2))


def main() -> None:
    folders = [Path(a).resolve() for a in sys.argv[1:]] or [ROOT / "build/model_params",
                                                  ROOT / "build/signoff/cavsel/spec"]
    found = {c: params_for(c, folders) for c in CORNERS}
    missing = [c for c, p in found.items() if p is None]
    if missing:
        raise SystemExit(f"no model parameters for {', '.join(missing)} in {', '.join(map(str, folders))}: "
                         "run the sign-off or make model-params first")
    rows = []
    with tempfile.TemporaryDirectory() as d:
        work = Path(d)
        vvp = build(work)
        curves_e, curves_l, curves_r = {}, {}, {}
        for c in CORNERS:
            pts = [energy_at_rate(vvp, work, found[c], f) for f in RATES_HZ]
            curves_e[c] = pts
            temps = list(range(-40, 90, 5))
            both = [(t, *leakage_at(vvp, work, found[c], t)) for t in temps]
            curves_l[c] = [(t, i) for t, i, _ in both]
            curves_r[c] = [(t, r) for t, _, r in both]
            rows += [(c, "energy", f"{r:.6g}", f"{e:.6g}") for r, e in pts]
            rows += [(c, "leakage", f"{t}", f"{i:.6g}") for t, i in curves_l[c]]
            rows += [(c, "retention", f"{t}", f"{i:.6g}") for t, i in curves_r[c]]
            print(f"{c}: " + ", ".join(f"{r / 1e6:.4g} MHz {e:.4g} pJ" for r, e in pts))
    with open(ROOT / "doc/model_curves.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["# generated by doc/datasheet.py from the model with the model bench's parameters; do not edit"])
        w.writerow(["corner", "curve", "x (Hz or C)", "y (pJ per access or nA)"])
        w.writerows(rows)

    plot({c: curves_e[c] for c in CORNERS}, "access rate (Hz)", "energy per read (pJ)",
         "Energy per read against rate (model)", "model_energy_rate.png", logx=True,
         limit=(6.0, "6 pJ: read_energy limit, one 100 ns access"))
    plot_pair({c: curves_l[c] for c in CORNERS}, {c: curves_r[c] for c in CORNERS},
              "temperature (C)", "current (nA)",
              ("Standby leakage, RET low (model)", "Retention current, RET high (model)"),
              "Against temperature (model; log-linear between -40, 27, 85 C)",
              "model_leakage_temp.png")


def plot(curves, xlabel, ylabel, title, name, logx=False, limit=None) -> None:
    """One small PNG in doc/img: a curve for each corner, log y (and log x if asked)."""
    fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=110)
    for c, pts in curves.items():
        ax.plot([x for x, _ in pts], [y for _, y in pts], marker="o" if logx else None, ms=3, label=c)
    ax.set_yscale("log")
    if logx:
        ax.set_xscale("log")
    if limit:
        ax.axhline(limit[0], color="k", lw=0.8, ls="--")
        ax.text(min(x for pts in curves.values() for x, _ in pts) * 1.2, limit[0] * 1.05, limit[1], fontsize=7)
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/img" / name)


def plot_pair(left, right, xlabel, ylabel, titles, suptitle, name) -> None:
    """One small PNG in doc/img: two panels side by side on one log y scale, a curve per corner."""
    fig, axes = plt.subplots(1, 2, figsize=(7.6, 3.6), dpi=110, sharey=True)
    for ax, curves, title in zip(axes, (left, right), titles):
        for c, pts in curves.items():
            ax.plot([x for x, _ in pts], [y for _, y in pts], label=c)
        ax.set_yscale("log")
        ax.set_xlabel(xlabel)
        ax.set_title(title, fontsize=9)
        ax.grid(True, which="both", lw=0.3)
    axes[0].set_ylabel(ylabel)
    axes[1].legend(fontsize=7)
    fig.suptitle(suptitle, fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/img" / name)


if __name__ == "__main__":
    main()
