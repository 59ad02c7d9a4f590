#!/usr/bin/env python3
"""Sweeps too long for CI, checking the model's curves on transistors (make sweeps, make dr14).

    python3 doc/sweeps.py leakage   the review's DR-14: the transistor standby bench at tt at -40, 27
                                    and 85 C against the model's leakage curve at tt
    python3 doc/sweeps.py supply    the model bench at tt at 1.62 and 1.98 V: the model's read and
                                    write energy against the transistors' at each supply
    python3 doc/sweeps.py rate      the whole macro on transistors at tt, reads one per microsecond
                                    (1 MHz), energy per access against the model's at that rate

Each prints its table and writes it, with what was run, to doc/sweeps/NAME.md (failures too: a
sweep whose run fails says so there and exits non-zero). The model's parameters at tt come from the
model bench's run folder (make model-params, or a sign-off run).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from meas import crossings, read_wrdata, supply_energy  # noqa: E402

OUT = ROOT / "doc/sweeps"
CFG = "signoff/cavsel.toml"


def sim(bench: str, corner: str, at: str) -> str:
    cmd = ["signoff", "sim", CFG, bench, "--corner", corner, "--at", at]
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    return " ".join(cmd) + "\n" + r.stdout + r.stderr


def figures(text: str, bench: str) -> dict[str, dict[str, float]]:
    """'BENCH tt temp=85.0: a=1, b=2' lines into {'temp=85.0': {a: 1, b: 2}}."""
    out = {}
    for m in re.finditer(rf"^{bench} \w+ (\S+=\S+): (.*)$", text, re.M):
        out[m.group(1)] = {k: float(v) for k, v in re.findall(r"(\w+)=([-0-9.eE+]+)", m.group(2))}
    return out


def model_params(corner: str = "tt") -> Path:
    for f in (ROOT / "build/model_params", ROOT / "build/signoff/cavsel/spec"):
        p = f / "model" / corner / "model.params"
        if p.exists():
            return p
    raise SystemExit("no model parameters at tt: run make model-params first")


def model_vvp(work: Path) -> Path:
    vvp = work / "tb_model.vvp"
    src = [ROOT / "rtl/cavsel_ctrl.sv", ROOT / "rtl/cavsel_model.sv",
           ROOT / "benches/rtl/cavsel_host.sv", ROOT / "benches/rtl/tb_model.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "tb_model", "-o", str(vvp), *map(str, src)], check=True)
    return vvp


def model_standby(temp: float, work: Path, vvp: Path) -> float:
    (work / "none.prog").write_text("# no access\n")
    r = subprocess.run(["vvp", "-n", str(vvp), "+prog:none.prog", f"+params={model_params()}",
                        f"+temp={temp}", "+tend=1"], cwd=work, capture_output=True, text=True, check=True)
    return float(re.search(r"standby_na=(\S+)", r.stdout).group(1))


def write(name: str, text: str) -> None:
    OUT.mkdir(exist_ok=True)
    (OUT / f"{name}.md").write_text(text)
    print(text)


def leakage() -> None:
    log = sim("standby", "tt", "temp=-40,27,85")
    got = figures(log, "standby")
    work = ROOT / "build/sweeps"
    work.mkdir(parents=True, exist_ok=True)
    vvp = model_vvp(work)
    rows, ok = [], len(got) == 3
    for key in sorted(got, key=lambda k: float(k.split("=")[1])):
        t = float(key.split("=")[1])
        tr = got[key].get("current_na")
        md = model_standby(t, work, vvp)
        if tr is None:
            ok = False
            rows.append(f"| {t:g} | (no figure) | {md:.4g} | |")
        else:
            rows.append(f"| {t:g} | {tr:.4g} | {md:.4g} | {100 * (md - tr) / tr:+.1f}% |")
    text = (f"# DR-14: leakage against temperature, model against transistors (tt)\n\n"
            f"Run on {date.today()} by `make dr14` (doc/sweeps.py leakage): the transistor standby bench "
            f"(schematic decks, extracted slice and cells; clock stopped, mean over 1.6..2.0 us) at tt "
            f"1.8 V at each temperature, and the model's I_leak with the tt parameters of "
            f"{model_params().relative_to(ROOT)}.\n\n"
            "| temperature (C) | transistors (nA) | model (nA) | model error |\n|---|---|---|---|\n"
            + "\n".join(rows) + "\n\n"
            + "The model gives the settled state. The standby bench reads 2 us after the clock stops, when the "
            "macro still settles (floating data and global lines after the last access); the model bench's own "
            "transistor run keeps its clock stopped for 200 us and holds the model to the settled macro at "
            "the corner's temperature (row model_standby). The difference is largest when cold, where the "
            "settled leakage is smallest.\n\n"
            + ("" if ok else "**The sweep did not complete**: the log follows.\n\n```\n" + log[-3000:] + "\n```\n"))
    write("leakage", text)
    if not ok:
        sys.exit(1)


def supply() -> None:
    log = sim("model", "tt", "vdd=1.62,1.98")
    got = figures(log, "model")
    names = ["read_pj", "tr_read_pj", "read_error_pct", "write_pj", "tr_write_pj", "write_error_pct",
             "develop_ns", "tr_develop_ns", "develop_error_pct"]
    ok = len(got) == 2 and all(all(n in v for n in names) for v in got.values())
    rows = [f"| {k.split('=')[1]} | " + " | ".join(f"{v.get(n, float('nan')):.4g}" for n in names) + " |"
            for k, v in sorted(got.items())]
    text = (f"# Energy against supply at tt, model against transistors\n\n"
            f"Run on {date.today()} by `make sweeps` (doc/sweeps.py supply): the model bench at tt at each "
            "supply (its own block runs, model, and transistor read and write of the whole macro).\n\n"
            "| supply (V) | " + " | ".join(names) + " |\n|" + "---|" * (len(names) + 1) + "\n"
            + "\n".join(rows) + "\n\n"
            + ("" if ok else "**The sweep did not complete**: the log follows.\n\n```\n" + log[-3000:] + "\n```\n"))
    write("supply", text)
    if not ok:
        sys.exit(1)


def rate() -> None:
    """1 MHz on transistors: the model bench's macro deck with a program of reads 1 us apart."""
    run_dir = None
    for f in (ROOT / "build/model_params", ROOT / "build/signoff/cavsel/spec"):
        if (f / "model/tt/header.spice").exists():
            run_dir = f / "model/tt"
            break
    if run_dir is None:
        raise SystemExit("no model bench run folder at tt: run make model-params first")
    work = ROOT / "build/sweeps/rate"
    work.mkdir(parents=True, exist_ok=True)
    for n in ("header.spice", "cells.spice", ".spiceinit"):
        shutil.copy(run_dir / n, work / n)
    # the last read back to back: the bench host ends a program when its last access is taken if
    # that access follows an idle gap (doc/failures.md)
    prog = "R 21 a\nI 36\nR 22 5\nI 36\nR 21 a\nI 36\nR 22 5\nR 21 a\n"
    (work / "rate.prog").write_text(prog)
    deck = (ROOT / "benches/model/macro.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = deck.split("\n", 1)
    body = (body.replace("+prog:access.prog", "+prog:rate.prog")
            .replace("shell cp " + str(ROOT) + "/tests/cases/access.prog access.prog", "")
            .replace("pulse({vdd} 0 12.4n 200p 200p 12.3n 25n 30)", "pulse({vdd} 0 12.4n 200p 200p 12.3n 25n)")
            .replace("vcke cken 0 pwl(0 {vdd} 740n {vdd} 740.2n 0)", "vcke cken 0 {vdd}")
            .replace("tran 1n 200000n 0 2000n", "tran 1n 3600n 0 25n")
            .replace("wrdata macro.dat", "wrdata rate.dat"))
    for want in ("+prog:rate.prog", "tran 1n 3600n", "vcke cken 0 {vdd}", "wrdata rate.dat"):
        if want not in body:
            raise SystemExit(f"the macro deck changed: '{want}' could not be set in the rate deck")
    (work / "rate.sp").write_text(f"{title}\n.include header.spice\n.include cells.spice\n.param vdd=1.8\n{body}")
    r = subprocess.run(["ngspice", "-b", "rate.sp"], cwd=work, capture_output=True, text=True)
    (work / "rate.log").write_text(r.stdout + r.stderr)
    ok = r.returncode == 0 and (work / "rate.dat").exists()
    rows = ""
    if ok:
        w = read_wrdata(work / "rate.dat")
        t = w["time"]
        falls = crossings(t, w["v(xtb.pch)"], 0.9, "fall")
        if len(falls) != 5:
            ok = False
        else:
            t0, t1 = falls[1], falls[3]
            e = (supply_energy(t, w["v(vdd)"], w["i(vdd)"], t0, t1)
                 + supply_energy(t, w["v(vdd)"], w["i(vpc)"], t0, t1)) / 2 * 1e12
            f_hz = 2 / (t1 - t0)
            sys.argv = ["datasheet"]
            import datasheet  # noqa: E402  (doc/datasheet.py: the model's rate run)
            mwork = ROOT / "build/sweeps/model_rate"
            mwork.mkdir(parents=True, exist_ok=True)
            vvp = datasheet.build(mwork)
            fr, em = datasheet.energy_at_rate(vvp, mwork, model_params(), f_hz)
            rows = (f"| {f_hz / 1e6:.4g} MHz (transistors) | {e:.4g} |\n"
                    f"| {fr / 1e6:.4g} MHz (model) | {em:.4g} |\n\nModel error: {100 * (em - e) / e:+.1f}%\n")
    text = (f"# Energy against rate at tt: one point on transistors\n\n"
            f"Run on {date.today()} by `make sweeps` (doc/sweeps.py rate): the whole macro with the "
            "controller (the model bench's macro deck, schematic row decoder and control, extracted "
            "slice and cells), reads of two words of inverse data 1 us apart, energy of VDD and VPC "
            "per period over two periods; the model with the tt parameters at the same rate.\n\n"
            "| rate | energy per read (pJ) |\n|---|---|\n" + rows
            + ("" if ok else "\n**The sweep did not complete**: see build/sweeps/rate/rate.log.\n"))
    write("rate", text)
    if not ok:
        sys.exit(1)


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT / "doc"))
    {"leakage": leakage, "supply": supply, "rate": rate}[sys.argv[1]]()
