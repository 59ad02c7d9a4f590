#!/usr/bin/env python3
"""The model bench: block runs at the corner, the real-number model's parameters, the model run in
Icarus, one transistor read and write of the whole macro, and the model against it.

Run by signoff as a command bench (cell = the blocks it simulates): it starts in the project's
root, includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its decks, works in $SIGNOFF_DIR, and
exits non-zero when a simulation or a measurement fails. Decks (benches/model/):
  blocks.sp  the blocks on supplies of their own (core.spice): read, write, read, read of
             address 21 from C0 = 20, 120, 220, 320 ns, and a half-select slice B
  rest.sp    the blocks at rest at -40, 27 and 85 C
  macro.sp   the whole macro read, written and read again by the controller (access program),
             then its clock stopped: the transistor standby current, settled (16..20 us) and as
             the standby bench takes it (1.6..2.0 us)

The equation (rtl/cavsel_model.sv, the plan's section "Model"); every energy is V times a block's
supply charge over one access window (C0 to C0 + 100 ns) less its charge at rest over as long a
window (the review's DR-13: leakage enters once, as V I_leak T):
  E_local  = V Q(B: VDD, VPC, cells; third access) / 4        half-selected column, 4 in B
  E_sel    = V Q(A: VPC, cells; third access) - 4 E_local      selected column's global, data lines
  E_sense  = V Q(A: VDD) in the first (Q rises), third (Q falls) and fourth (Q holds) access
  E_drive  = V Q(A: VDD, VPC, cells; write) - 4 E_local - E_sel
  E_row    = V Q(row decoder; third access)
  E_ctl    = V Q(control), its lines loaded by slice A and three more slices (no cells)
  t_dev    = t_path + t_1, a t_1 + (1 - a) t_1^2 / (2 t_wl) = C_line 120 mV / I_cell: the cell
             current rising linearly from a I_cell (a: the lone cell's current with its wordline at
             half supply, over I_cell) to I_cell as the wordline rises over t_wl (its rise from half
             supply to full, row decoder, third access), into
             C_line (charge over fall of B's joined lines under a 100 uA pulse), seen at the data
             lines t_path later (t_B, B's row raised in 50 ps onto the joined lines to 120 mV
             between the data lines, less C_line 120 mV / I_cell); I_cell the lone cell's read
             current
  I_leak   = 256 I_cell,off + I_periphery at -40, 27, 85 C; I_periphery = I_ctl + I_row
             + 4 (I_slice + I_64 cells) - 256 I_cell,off
Prints (pJ, ns, nA, %): the model's read_pj, write_pj, develop_ns, standby_na; the transistor
figures tr_*; the errors read_error_pct (the locked model_agreement row), write_error_pct,
develop_error_pct, standby_error_pct; each term (term_*) and the budget figures (budget_*).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasureError, crossing, crossings, first_reach, mean_current, read_wrdata, sample_bits, word  # noqa: E402

T_ACC = 100e-9
C0 = [20e-9 + 100e-9 * k for k in range(4)]   # block runs: access k from C0[k]
REST = (2e-9, 18e-9)                           # block runs: at rest before the first access
TEMPS = (-40, 27, 85)                          # leakage at rest (DR-14)
I_TEST = 100e-6                                # current drawn from B's joined line
T_TEST = (341.0e-9, 341.17e-9)                 # from its start to its end (20 ps ramps included)
T_SETTLED = 354.5e-9                           # the joined lines have settled (20 mV)
T_STEP = 369e-9                                # B's row 5 raised in 50 ps after this
C0_TO_PCH = 37.5e-9

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def fail(msg: str) -> None:
    print(f"model: {msg}", file=sys.stderr)
    sys.exit(1)


def run_deck(name: str, run: Path, vdd: float) -> None:
    """Run benches/model/NAME.sp in the run folder with the corner's header and netlist."""
    body = (ROOT / "benches/model" / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    title, rest = body.split("\n", 1)
    deck = (f"{title}\n.include header.spice\n.include cells.spice\n.param vdd={vdd}\n" + rest)
    (run / f"{name}.run.sp").write_text(deck)
    with open(run / f"{name}.log", "w") as log:
        r = subprocess.run(["ngspice", "-b", f"{name}.run.sp"], cwd=run, stdout=log,
                           stderr=subprocess.STDOUT)
    text = (run / f"{name}.log").read_text(errors="replace")
    if r.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Transient op failed",
                                     text, re.M | re.I):
        tail = "\n".join(text.splitlines()[-15:])
        fail(f"{name}.sp failed (exit {r.returncode}):\n{tail}")


def charge(t, i, t0, t1) -> float:
    """Charge a supply delivers over [t0, t1] (C, positive while delivering)."""
    return mean_current(t, i, t0, t1) * (t1 - t0)


def block_terms(run: Path, vdd: float) -> dict[str, float]:
    w = read_wrdata(run / "blocks.dat")
    t = w["time"]

    def q(src: str, k: int) -> float:
        """Supply charge over access window k less the same supply's charge at rest as long."""
        i = w[f"i({src})"]
        i_rest = mean_current(t, i, *REST)
        return charge(t, i, C0[k], C0[k] + T_ACC) - i_rest * T_ACC

    # data: Q of slice A after each read (1, then the written 0 twice)
    for k, want in ((0, 1), (2, 0), (3, 0)):
        got = sample_bits(t, [w["v(q)"]], [C0[k] + T_ACC - 1e-9], vdd)[0][0]
        if got != want:
            raise MeasureError(f"block run: slice A read {k} gave Q = {got}, expected {want}")
    # B's local line of column 1 fell in the half-select read (the cell pulled it down)
    sel = (t > C0[2]) & (t < C0[2] + 65e-9)
    if min(float(np.min(w["v(lb0_1)"][sel])), float(np.min(w["v(lbb0_1)"][sel]))) > 0.5 * vdd:
        raise MeasureError("block run: the half-selected line did not discharge")

    e = {}
    e["local"] = vdd * (q("vddb", 2) + q("vpcb", 2) + q("vddab", 2)) / 4
    e["sel"] = vdd * (q("vpcs", 2) + q("vdda", 2)) - 4 * e["local"]
    e["sense_rise"] = vdd * q("vdds", 0)
    e["sense_fall"] = vdd * q("vdds", 2)
    e["sense_hold"] = vdd * q("vdds", 3)
    e["drive"] = vdd * (q("vdds", 1) + q("vpcs", 1) + q("vdda", 1)) - 4 * e["local"] - e["sel"]
    e["row"] = vdd * q("vddr", 2)
    e["row_write"] = vdd * q("vddr", 1)
    e["ctl_read"] = vdd * q("vddc", 2)
    e["ctl_write"] = vdd * q("vddc", 1)
    out = {f"e_{k}": v * 1e12 for k, v in e.items()}      # pJ
    # line capacitance: B's column 1 joined to its global and data lines, 100 uA drawn for 0.15 ns;
    # C_line = charge / fall once settled
    lb, dl = w["v(lb0_1)"], w["v(xsb.dl)"]
    v_start = float(np.interp(T_TEST[0], t, lb))
    q_test = I_TEST * (T_TEST[1] - T_TEST[0] - 0.02e-9)
    v_lb, v_dl = np.interp(T_SETTLED, t, lb), np.interp(T_SETTLED, t, dl)
    if abs(v_lb - v_dl) > 0.02 or v_start - v_lb < 0.2:
        raise MeasureError(f"block run: the joined lines did not settle ({v_lb:.3f}, {v_dl:.3f} V)")
    out["c_line_ff"] = q_test / (v_start - 0.5 * (v_lb + v_dl)) * 1e15
    # the cell's own current into the joined lines, its row raised in 50 ps: t_B to 120 mV between
    # the data lines; t_path = t_B less the charge time C_line 120 mV / I_cell (the lines' delay
    # beyond it, at the cell's current)
    t_step = crossing(t, w["v(wlb5)"], 0.5 * vdd, "rise", after=T_STEP)
    t_b = first_reach(t, np.abs(dl - w["v(xsb.dlb)"]), 0.12, after=t_step) - t_step
    i_cell = mean_current(t, w["i(vlb1)"], *REST)      # the lone cell's read current, wordline high
    out["t_b_ns"] = t_b * 1e9
    out["t_path_ns"] = (t_b - out["c_line_ff"] * 1e-15 * 0.12 / i_cell) * 1e9
    if out["t_path_ns"] <= 0:
        raise MeasureError(f"block run: the data lines reach 120 mV sooner ({t_b * 1e9:.4f} ns) than "
                           f"the charge time alone")
    # the wordline's rise, half supply to full, from its 50% to 90% times 1.25 (third access)
    t50 = crossing(t, w["v(wl5)"], 0.5 * vdd, "rise", after=C0[2])
    t90 = crossing(t, w["v(wl5)"], 0.9 * vdd, "rise", after=t50)
    out["t_wl_ns"] = 1.25 * (t90 - t50) * 1e9
    out["i_cell_ua"] = i_cell * 1e6
    # both of xlc2's lines are on VLB2, but only the side whose node holds 0 conducts: its current
    # is VLB2's whole current
    out["i_cell_half_ua"] = mean_current(t, w["i(vlb2)"], *REST) * 1e6
    if not 0 < out["i_cell_half_ua"] < out["i_cell_ua"]:
        raise MeasureError("block run: no cell read current, or none at half wordline")
    # rest currents of the blocks at the corner temperature (the same rest window), nA
    for src in ("vddc", "vddr", "vdds", "vpcs", "vdda"):
        out[f"rest_{src}_na"] = mean_current(t, w[f"i({src})"], *REST) * 1e9
    return out


def rest_terms(run: Path) -> dict[str, float]:
    out = {}
    for temp in TEMPS:
        tag = "m40" if temp < 0 else str(temp)
        w = read_wrdata(run / f"rest_{tag}.dat")
        t = w["time"]

        def i(src: str) -> float:
            return mean_current(t, w[f"i({src})"], 2e-9, 10e-9)

        cell = i("vddl0") + i("vlb0") + i("vlbb0")
        total = i("vddc") + i("vddr") + 4 * (i("vdds") + i("vpcs") + i("vdda"))
        periphery = total - 256 * cell
        if cell <= 0 or periphery <= 0:
            raise MeasureError(f"rest at {temp} C: a leakage is not positive "
                               f"(cell {cell:.3e}, periphery {periphery:.3e} A)")
        out[f"i_cell_off_{tag}_na"] = cell * 1e9
        out[f"i_periphery_{tag}_na"] = periphery * 1e9
    return out


def macro_figures(run: Path) -> dict[str, float]:
    w = read_wrdata(run / "macro.dat")
    t = w["time"]
    vdd = float(np.median(w["v(vdd)"]))
    falls = crossings(t, w["v(xtb.pch)"], 0.5 * vdd, "fall")
    if len(falls) < 3:
        raise MeasureError(f"macro run: {len(falls)} PCH falls, 3 accesses expected")
    win = [(f - C0_TO_PCH, f - C0_TO_PCH + T_ACC) for f in falls[:3]]
    for k, want in ((0, 0xA), (2, 0x5)):
        bits = sample_bits(t, [w[f"v(xtb.q{b})"] for b in range(4)], [win[k][1] - 1e-9], vdd)[0]
        if word(bits) != want:
            raise MeasureError(f"macro run: read {k} gave {word(bits):x}, expected {want:x}")

    def energy(k: int) -> float:
        t0, t1 = win[k]
        return vdd * (charge(t, w["i(vdd)"], t0, t1) + charge(t, w["i(vpc)"], t0, t1))

    t_wl = crossing(t, w["v(xtb.xdut.wl5)"], 0.5 * vdd, "rise", after=win[2][0])
    dev = max(first_reach(t, np.abs(w[f"v(xtb.xdut.xb{b}.dl)"] - w[f"v(xtb.xdut.xb{b}.dlb)"]),
                          0.12, after=t_wl) - t_wl for b in range(4))
    if w["v(busy)"][t >= 1.6e-6].max() > 0.5 * vdd:
        raise MeasureError("macro run: the controller is busy in the standby windows")

    def standby(t0: float, t1: float) -> float:
        return (mean_current(t, w["i(vdd)"], t0, t1) + mean_current(t, w["i(vpc)"], t0, t1)) * 1e9

    return {"tr_read_pj": energy(2) * 1e12, "tr_write_pj": energy(1) * 1e12,
            "tr_develop_ns": dev * 1e9, "tr_standby_na": standby(16e-6, 20e-6),
            "tr_standby_2us_na": standby(1.6e-6, 2.0e-6)}


def model_run(run: Path, params: dict[str, float]) -> dict[str, float]:
    pfile = run / "model.params"
    pfile.write_text("".join(f"{k} {v:.9g}\n" for k, v in params.items()))
    shutil.copy(ROOT / "tests/cases/access.prog", run / "access.prog")
    src = [ROOT / "rtl/cavsel_ctrl.sv", ROOT / "rtl/cavsel_model.sv",
           ROOT / "benches/rtl/cavsel_host.sv", ROOT / "benches/rtl/tb_model.sv"]
    r = subprocess.run(["iverilog", "-g2012", "-s", "tb_model", "-o", str(run / "tb_model.vvp"),
                        *map(str, src)], capture_output=True, text=True)
    if r.returncode != 0:
        fail(f"iverilog failed:\n{r.stderr}")
    r = subprocess.run(["vvp", "-n", "tb_model.vvp", "+prog:access.prog", "+params=model.params",
                        f"+mem={ROOT / 'tests/cases/cells_mem.hex'}"],
                       cwd=run, capture_output=True, text=True)
    (run / "model.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or re.search(r"^(VVP )?ERROR|^Error", r.stdout + r.stderr, re.M):
        fail(f"vvp failed or the model reported an error:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
    acc = {int(m.group(1)): (m.group(2), float(m.group(3)))
           for m in re.finditer(r"model access (\d+)\s+(read|write) e_pj=(\S+)", r.stdout)}
    end = re.search(r"model t_dev_ns=(\S+) standby_na=(\S+) errors=(\d+) accesses=(\d+) "
                    r"read_errors=(\d+) params=(\d+)", r.stdout)
    if end is None or acc.get(2, ("", 0))[0] != "write" or acc.get(3, ("", 0))[0] != "read":
        fail(f"model run: unexpected output:\n{r.stdout[-2000:]}")
    if int(end.group(6)) != len(params):
        fail(f"model run: the model read {end.group(6)} of {len(params)} parameters")
    return {"read_pj": acc[3][1], "write_pj": acc[2][1], "develop_ns": float(end.group(1)),
            "standby_na": float(end.group(2)), "pin_errors": int(end.group(3)),
            "read_errors": int(end.group(5))}


def pct(model: float, ref: float) -> float:
    return abs(model - ref) / abs(ref) * 100.0


def main() -> None:
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/model")
    run.mkdir(parents=True, exist_ok=True)
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as e:
        fail(f"{e.args[0]} is not set: run this bench through signoff")
    if int(round(temp)) not in TEMPS:
        fail(f"corner temperature {temp} C is not one of the rest runs' {TEMPS}")
    for src, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if src.resolve() != (run / name).resolve():
            shutil.copy(src, run / name)
    (run / ".spiceinit").write_text(SPICEINIT)
    host = ROOT / "build/rtl/cavsel_host.vvp"
    if not host.exists():
        fail(f"{host} is missing: make rtl")

    for deck in ("blocks", "rest", "macro"):
        run_deck(deck, run, vdd)
    try:
        blk = block_terms(run, vdd)
        rst = rest_terms(run)
        tr = macro_figures(run)
    except MeasureError as e:
        fail(f"measure failed: {e}")

    tag = {-40: "m40", 27: "27", 85: "85"}
    params = {
        "vdd": vdd, "temp": temp, "t_acc_ns": T_ACC * 1e9,
        "e_local_pj": blk["e_local"], "e_sel_pj": blk["e_sel"], "e_row_pj": blk["e_row"],
        "e_sense_rise_pj": blk["e_sense_rise"], "e_sense_fall_pj": blk["e_sense_fall"],
        "e_sense_hold_pj": blk["e_sense_hold"], "e_drive_pj": blk["e_drive"],
        "e_ctl_read_pj": blk["e_ctl_read"], "e_ctl_write_pj": blk["e_ctl_write"],
        "c_line_ff": blk["c_line_ff"], "i_cell_ua": blk["i_cell_ua"],
        "t_path_ns": blk["t_path_ns"], "t_wl_ns": blk["t_wl_ns"],
        "i_cell_half_ua": blk["i_cell_half_ua"],
    }
    for n, tc in enumerate(TEMPS):
        params[f"leak_t{n}_c"] = tc
        params[f"i_cell_off_t{n}_na"] = rst[f"i_cell_off_{tag[tc]}_na"]
        params[f"i_periphery_t{n}_na"] = rst[f"i_periphery_{tag[tc]}_na"]
    mdl = model_run(run, params)
    tr_standby = tr["tr_standby_na"]

    fig = {
        "read_pj": mdl["read_pj"], "write_pj": mdl["write_pj"],
        "develop_ns": mdl["develop_ns"], "standby_na": mdl["standby_na"],
        "tr_read_pj": tr["tr_read_pj"], "tr_write_pj": tr["tr_write_pj"],
        "tr_develop_ns": tr["tr_develop_ns"], "tr_standby_na": tr_standby,
        "tr_standby_2us_na": tr["tr_standby_2us_na"],
        "read_error_pct": pct(mdl["read_pj"], tr["tr_read_pj"]),
        "write_error_pct": pct(mdl["write_pj"], tr["tr_write_pj"]),
        "develop_error_pct": pct(mdl["develop_ns"], tr["tr_develop_ns"]),
        "standby_error_pct": pct(mdl["standby_na"], tr_standby),
        "pin_errors": mdl["pin_errors"], "read_errors": mdl["read_errors"],
    }
    # the equation's terms, each as it enters one read or write (pJ)
    leak_pj = vdd * mdl["standby_na"] * 1e-9 * T_ACC * 1e12
    fig.update({
        "term_local_pj": 16 * blk["e_local"], "term_sel_pj": 4 * blk["e_sel"],
        "term_row_pj": blk["e_row"], "term_row_write_pj": blk["e_row_write"],
        "term_sense_pj": 2 * blk["e_sense_rise"] + 2 * blk["e_sense_fall"],
        "term_sense_hold_pj": 4 * blk["e_sense_hold"],
        "term_drive_pj": 4 * blk["e_drive"],
        "term_ctl_read_pj": blk["e_ctl_read"], "term_ctl_write_pj": blk["e_ctl_write"],
        # the plan's budget case: half the bits toggle (one rises, one falls, two hold); its sense
        # line holds the SAE line, which this model counts in the control term
        "term_sense_ctl_pj": (blk["e_ctl_read"] + blk["e_sense_rise"] + blk["e_sense_fall"]
                              + 2 * blk["e_sense_hold"]),
        "read_dyn_pj": mdl["read_pj"] - leak_pj,
        "term_leak_pj": leak_pj,
        "c_line_ff": blk["c_line_ff"], "i_cell_ua": blk["i_cell_ua"],
        "t_path_ns": blk["t_path_ns"], "t_wl_ns": blk["t_wl_ns"],
        "leak_cells_na": 256 * rst[f"i_cell_off_{tag[int(round(temp))]}_na"],
        "leak_periphery_na": rst[f"i_periphery_{tag[int(round(temp))]}_na"],
    })
    for tc in TEMPS:
        fig[f"model_standby_{tag[tc]}_na"] = (256 * rst[f"i_cell_off_{tag[tc]}_na"]
                                              + rst[f"i_periphery_{tag[tc]}_na"])
    for k, v in blk.items():
        if k.startswith("rest_"):
            fig[k] = v
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
