#!/usr/bin/env python3
"""The model bench: block runs at the corner, the real-number model's parameters, the model run in
Icarus, one transistor read and write of the whole macro, and the model against it.

Run by signoff as a command bench (cell = the blocks it simulates): it starts in the project's
root, includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its decks, works in $SIGNOFF_DIR, and
exits non-zero when a simulation or a measurement fails. Decks (benches/model/):
  blocks.sp  the blocks on supplies of their own (core.spice): read, write, read, read of
             address 21 from C0 = 20, 120, 220, 320 ns, and a half-select slice B; then at rest
             CE's fall, every address bit (21 to 42) and D at once, each address bit back alone
             with CE low, CE's rise, and A0, A4, A5 changed alone with CE high
  rest.sp    the blocks at rest at -40, 27 and 85 C
  ret.sp     the retention switch and clamp with the array on its raised ground (two extracted
             cells, m = 128 each): at -40, 27 and 85 C the settled level by continuation (a DC
             sweep of RET) and a transient from it; RET's rise and fall at the corner temperature
  macro.sp   the whole macro run by the controller through the access bench's program (write 42,
             write 21, read 42 twice, read 21), then its clock stopped: the transistor standby
             current, settled (180..200 us) and as the standby bench takes it (1.6..2.0 us)

The equation (rtl/cavsel_model.sv); every energy is V times a block's
supply charge over one access window (C0 to C0 + 100 ns) or one event's window, less its charge
at rest over as long a window (the review's DR-13: leakage enters once, as V I_leak T):
  E_read   = 16 E_local + 4 E_sel + E_row + sum_bits E_sense + E_ctl,read  + E_pins + V I_leak T
  E_write  = 16 E_local + 4 E_sel + E_row + 4 E_drive      + E_ctl,write + E_pins + V I_leak T
  E_pins   = sum_k n_A,k E_a,k + n_D E_d + r E_ce,rise + f E_ce,fall
             + b (m_mux E_sw,mux + m_pb E_sw,pb + m_seg E_sw,seg)
             (the changes since the last access: n_A,k of address bit k, n_D of D bits; r, f: CE
             rose before it, fell after it; b: back to back with the last, m_*: the mux position,
             A[5:4], the segment changed)
  E_local  = V Q(B: VDD, VPC, cells; third access) / 4        half-selected column, 4 in B
  E_sel    = V Q(A: VPC, cells; third access) - 4 E_local      selected column's global, data lines
  E_sense  = V Q(A: VDD) in the first (Q rises), third (Q falls) and fourth (Q holds) access
  E_drive  = V Q(A: VDD, VPC, cells; write) - 4 E_local - E_sel
  E_row    = V Q(row decoder; third access)
  E_ctl    = V Q(control), its lines loaded by slice A and three more slices (no cells)
  E_a,k    = V Q(control, row decoder) for one change of address bit k with CE low, 42 to 21 (the
             way the worst accesses change it): its input buffer, the select or predecoder gates
             it drives, the predecoder's input inverter
  E_d      = V Q(slice A's VDDS) for one change of D, the mean of both ways (its write driver's input)
  E_ce,rise, E_ce,fall = V Q(all blocks) over CE's rise and fall at address 21
  E_sw,mux = V Q(all blocks; A0 changed with CE high) - E_a,0, and so E_sw,pb from A4 and
  E_sw,seg from A5 less E_sw,pb (A5 moves row predecoder B's lines too)
  t_dev    = t_path + t_1, a t_1 + (1 - a) t_1^2 / (2 t_wl) = C_line 120 mV / I_cell: the cell
             current rising linearly from a I_cell (a: the lone cell's current with its wordline at
             half supply, over I_cell) to I_cell as the wordline rises over t_wl (its rise from half
             supply to full, row decoder, third access), into
             C_line (charge over fall of B's joined lines under a 100 uA pulse), seen at the data
             lines t_path later (t_B, B's row raised in 50 ps onto the joined lines to 120 mV
             between the data lines, less C_line 120 mV / I_cell); I_cell the lone cell's read
             current
  I_leak   = 256 I_cell,off + I_periphery at -40, 27, 85 C; I_periphery = I_ctl + I_row
             + 4 (I_slice + I_64 cells) - 256 I_cell,off + I_sw (the retention switch's driver,
             RET low)
  I_ret    = I_periphery - I_sw + I_sw,ret + I_array,ret at -40, 27, 85 C: the switch's driver with
             RET high, and the array's VDD and bitlines on VSSA at its settled level (ret.sp)
  E_ret,entry = V Q(switch driver) over RET's rise; E_ret,exit = V Q(switch driver and footer gate)
             + V Q(VSSA), the charge the array ground returns to VSS through the footer over RET's
             fall (the cells' leakage drew it from VDD while the ground rose after entry; the cells'
             and bitlines' own charge at exit is what their plates gave back at entry, not counted)
Windows as the access bench takes them (benches/post.py access): the worst write (access 1) and
the worst read (access 4) from C0 to 5 ns after CE's fall at the macro pin, the cheapest read
(access 3, back to back with one of the same word) from C0 for 100 ns; the model's e_pj and e100_pj.
Prints (pJ, ns, nA, %): the model's read_pj (worst), write_pj (worst), read_cheap_pj, develop_ns,
standby_na, ret_na; the transistor figures tr_*; the errors read_error_pct (the locked
model_agreement row), write_error_pct, read_cheap_error_pct, develop_error_pct, standby_error_pct;
the same three energies and errors of the model run with no parameter file, on its built-in typical
parameters (defaults_*: the model as delivered, judged at tt), and its pin and read errors;
each term (term_*) as it enters the worst read, lined up with the energy budget's table:
  term_row_pj       = E_row + sum_k E_a,k + E_ce,row (predecoder B's share of CE's rise and fall)
  term_sense_ctl_pj = E_ctl,read + E_ce,rise + E_ce,fall - E_ce,row + E_sense,rise + E_sense,fall
                      + 2 E_sense,hold (the energy budget's case: half the bits toggle)
  read_dyn_pj       = the worst read less V I_leak T (term_leak_pj)
and the retention figures (ret_na, ret_*_na, ret_level_mv, e_ret_entry_pj, e_ret_exit_pj).
"""
from __future__ import annotations

import os
import re
import resource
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
T_CE_SETTLE = 5e-9                             # worst windows end 5 ns after CE's fall (as post.py)
# block runs, the events at rest after the accesses (blocks.sp): window start, length
EV_CE_FALL = (420e-9, 8e-9)
EV_ALL = (428e-9, 3e-9)                                      # 21 to 42 and D 0 to 1 at once
EV_A = [(431e-9 + 3e-9 * k, 3e-9) for k in range(6)]         # 42 to 21 one bit at a time, CE low;
                                                             # D 1 to 0 with A0
EV_CE_RISE = (449e-9, 8e-9)
EV_SW = {0: (457e-9, 6e-9), 4: (463e-9, 6e-9), 5: (469e-9, 6e-9)}   # CE high
COUNTED = ("vddc", "vddr", "vdds", "vpcs", "vdda")           # the macro's own blocks in blocks.sp
ADDRESS = ("vddc", "vddr")                                   # the address path: control, row decoder

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def fail(msg: str) -> None:
    print(f"model: {msg}", file=sys.stderr)
    sys.exit(1)


CPU = {}                                       # ngspice CPU seconds a deck (printed to stderr)


def run_deck(name: str, run: Path, vdd: float, temp: float) -> None:
    """Run benches/model/NAME.sp in the run folder with the corner's header and netlist."""
    body = (ROOT / "benches/model" / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    body = body.replace("$TEMP", str(int(round(temp))))
    title, rest = body.split("\n", 1)
    deck = (f"{title}\n.include header.spice\n.include cells.spice\n.param vdd={vdd}\n" + rest)
    (run / f"{name}.run.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(run / f"{name}.log", "w") as log:
        r = subprocess.run(["ngspice", "-b", f"{name}.run.sp"], cwd=run, stdout=log,
                           stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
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
    # the events at rest after the accesses: the blocks' charge over the event's window
    def q_all(t0: float, dt: float, srcs: tuple[str, ...] = COUNTED) -> float:
        return sum(charge(t, w[f"i({s})"], t0, t0 + dt) - mean_current(t, w[f"i({s})"], *REST) * dt
                   for s in srcs)

    # each window starts and ends on a breakpoint of the deck's sources, so that the trapezoidal
    # ringing of the supplies' currents (which the trapezoid sum over the samples cancels) does not
    # enter through an interpolated end; the settling check's tail starts on a sample too
    def ev(win: tuple[float, float], what: str, srcs: tuple[str, ...] = COUNTED) -> float:
        t0, dt = win
        t_split = float(t[t <= t0 + dt - 0.5e-9][-1])
        qw, tail = q_all(t0, dt, srcs), q_all(t_split, t0 + dt - t_split, srcs)
        if abs(tail) > max(0.03 * abs(qw), 0.5e-15):
            raise MeasureError(f"block run: {what} had not settled by the end of its window "
                               f"({tail * 1e15:.3f} of {qw * 1e15:.3f} fC in its last 0.5 ns)")
        return vdd * qw

    for at, cs, want in ((EV_CE_RISE[0] + EV_CE_RISE[1] - 0.1e-9, "v(cs1)", 1),
                         (EV_SW[0][0] + EV_SW[0][1] - 0.1e-9, "v(cs1)", 0),
                         (EV_SW[0][0] + EV_SW[0][1] - 0.1e-9, "v(cs0)", 1),
                         (EV_CE_FALL[0] + EV_CE_FALL[1] - 0.1e-9, "v(cs1)", 0)):
        if sample_bits(t, [w[cs]], [at], vdd)[0][0] != want:
            raise MeasureError(f"block run: {cs} is not {want} at {at * 1e9:.1f} ns")
    # each address bit on the address path's supplies (D moves the slice's VDDS alone, so it
    # shares A0's window); D the mean of its two ways
    for k in range(6):
        e[f"a{k}"] = ev(EV_A[k], f"A{k} (42 to 21)", ADDRESS)
    e["a_all"] = ev(EV_ALL, "every address bit (21 to 42)", ADDRESS)
    e["d"] = 0.5 * (ev(EV_ALL, "D (0 to 1)", ("vdds",)) + ev(EV_A[0], "D (1 to 0)", ("vdds",)))
    e["ce_rise"] = ev(EV_CE_RISE, "CE's rise")
    e["ce_fall"] = ev(EV_CE_FALL, "CE's fall")
    # the row decoder's share of CE's rise and fall (predecoder B's selected line), for the budget
    e["ce_row"] = (ev(EV_CE_RISE, "CE's rise (row decoder)", ("vddr",))
                   + ev(EV_CE_FALL, "CE's fall (row decoder)", ("vddr",)))
    # with CE high, each less its bit's change with CE low (the model adds that back)
    e["sw_mux"] = ev(EV_SW[0], "A0 with CE high") - e["a0"]
    e["sw_pb"] = ev(EV_SW[4], "A4 with CE high") - e["a4"]
    e["sw_seg"] = ev(EV_SW[5], "A5 with CE high") - e["a5"] - e["sw_pb"]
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


def ret_terms(run: Path, vdd: float, temp: float) -> dict[str, float]:
    """The retention deck (ret.sp): currents at -40, 27, 85 C (nA), entry and exit (pJ)."""
    out = {}
    for tc in TEMPS:
        tag = "m40" if tc < 0 else str(tc)
        lo = read_wrdata(run / f"retl_{tc}.dat")
        hi = read_wrdata(run / f"ret_{tc}.dat")

        def i(w, src: str) -> float:
            return mean_current(w["time"], w[f"i({src})"], 2e-9, 10e-9)

        lev = float(np.median(hi["v(vssa)"]))
        if not 0.05 < lev < vdd - 0.3:
            raise MeasureError(f"retention at {tc} C: the array ground's level is {lev:.3f} V")
        if abs(float(hi["v(vssa)"][-1]) - lev) > 1e-3:
            raise MeasureError(f"retention at {tc} C: the array ground moved from its settled level")
        sw_rest, sw_ret = i(lo, "vddw"), i(hi, "vddw")
        array = i(hi, "vdda") + i(hi, "vlb")
        if min(sw_rest, sw_ret, array) <= 0:
            raise MeasureError(f"retention at {tc} C: a current is not positive")
        out[f"i_sw_{tag}_na"] = sw_rest * 1e9
        out[f"i_sw_ret_{tag}_na"] = sw_ret * 1e9
        out[f"i_array_ret_{tag}_na"] = array * 1e9
        out[f"level_{tag}_mv"] = lev * 1e3
    # entry and exit at the corner temperature, each less its supplies' charge at their rest
    # current (RET low) over as long a window
    lo = read_wrdata(run / f"retl_{int(round(temp))}.dat")

    def i_rest(src: str) -> float:
        return mean_current(lo["time"], lo[f"i({src})"], 2e-9, 10e-9)

    def q(w, src: str, t0: float, t1: float) -> float:
        return charge(w["time"], w[f"i({src})"], t0, t1) - i_rest(src) * (t1 - t0)

    ent = read_wrdata(run / "entry.dat")
    ext = read_wrdata(run / "exit.dat")
    te, tx = ent["time"], ext["time"]
    if np.interp(21e-9, te, ent["v(ret)"]) < 0.9 * vdd:
        raise MeasureError("retention entry: RET did not rise")
    if abs(float(np.interp(41e-9, tx, ext["v(vssa)"]))) > 0.01:
        raise MeasureError("retention exit: the array ground is not back within 10 mV of VSS")
    out["e_ret_entry_pj"] = vdd * q(ent, "vddw", 2e-9, 22e-9) * 1e12
    # VAM's current flows from the array's ground to the switch and clamp: charge delivered by
    # the array (mean_current counts a source's delivery positive, so its sign is turned)
    q_vssa = -charge(tx, ext["i(vam)"], 2e-9, 42e-9)
    out["q_vssa_fc"] = q_vssa * 1e15
    out["e_ret_exit_pj"] = vdd * (q(ext, "vddw", 2e-9, 42e-9) + q_vssa) * 1e12
    if out["e_ret_entry_pj"] <= 0 or q_vssa <= 0:
        raise MeasureError("retention: the entry's charge or the array ground's is not positive")
    return out


def macro_figures(run: Path) -> dict[str, float]:
    w = read_wrdata(run / "macro.dat")
    t = w["time"]
    vdd = float(np.median(w["v(vdd)"]))
    falls = crossings(t, w["v(xtb.pch)"], 0.5 * vdd, "fall")
    if len(falls) < 5:
        raise MeasureError(f"macro run: {len(falls)} PCH falls, 5 accesses expected")
    win = [(f - C0_TO_PCH, f - C0_TO_PCH + T_ACC) for f in falls[:5]]
    for k, want in ((2, 0xA), (3, 0xA), (4, 0x5)):
        bits = sample_bits(t, [w[f"v(xtb.q{b})"] for b in range(4)], [win[k][1] - 1e-9], vdd)[0]
        if word(bits) != want:
            raise MeasureError(f"macro run: read {k} gave {word(bits):x}, expected {want:x}")
    # the worst accesses' windows as benches/post.py access takes them: C0 to 5 ns after CE's fall
    ce = w["v(xtb.ce)"]
    worst = {}
    for k in (1, 4):
        if np.interp(win[k][0] - 2e-9, t, ce) > 0.5 * vdd:
            raise MeasureError(f"macro run: CE was not low before access {k}'s C0")
        t1 = crossing(t, ce, 0.5 * vdd, "fall", after=win[k][0] + 50e-9) + T_CE_SETTLE
        if not T_ACC < t1 - win[k][0] < T_ACC + 10e-9:
            raise MeasureError(f"macro run: CE fell {(t1 - win[k][0]) * 1e9 - 5:.1f} ns after C0 {k}")
        worst[k] = (win[k][0], t1)
    if min(np.interp(win[3][0] + d, t, ce) for d in (-2e-9, 50e-9)) < 0.5 * vdd:
        raise MeasureError("macro run: CE fell between the back-to-back reads")

    def energy(t0: float, t1: float) -> float:
        return vdd * (charge(t, w["i(vdd)"], t0, t1) + charge(t, w["i(vpc)"], t0, t1))

    t_wl = crossing(t, w["v(xtb.xdut.wl5)"], 0.5 * vdd, "rise", after=win[4][0])
    dev = max(first_reach(t, np.abs(w[f"v(xtb.xdut.xb{b}.dl)"] - w[f"v(xtb.xdut.xb{b}.dlb)"]),
                          0.12, after=t_wl) - t_wl for b in range(4))
    if w["v(busy)"][t >= 1.6e-6].max() > 0.5 * vdd:
        raise MeasureError("macro run: the controller is busy in the standby windows")

    def standby(t0: float, t1: float) -> float:
        return (mean_current(t, w["i(vdd)"], t0, t1) + mean_current(t, w["i(vpc)"], t0, t1)) * 1e9

    return {"tr_read_pj": energy(*worst[4]) * 1e12, "tr_write_pj": energy(*worst[1]) * 1e12,
            "tr_read_cheap_pj": energy(*win[3]) * 1e12, "tr_develop_ns": dev * 1e9,
            "tr_standby_na": standby(180e-6, 200e-6), "tr_standby_2us_na": standby(1.6e-6, 2.0e-6)}


def model_run(run: Path, params: dict[str, float] | None) -> dict[str, float]:
    """The model on the access program: with the bench's parameters (model.params), or with none,
    as it is delivered (its built-in typical parameters; log model_defaults.log)."""
    args, log = [], "model_defaults.log"
    if params is not None:
        (run / "model.params").write_text("".join(f"{k} {v:.9g}\n" for k, v in params.items()))
        args, log = ["+params=model.params"], "model.log"
    shutil.copy(ROOT / "tests/cases/access.prog", run / "access.prog")
    src = [ROOT / "rtl/cavsel_ctrl.sv", ROOT / "rtl/cavsel_model.sv",
           ROOT / "benches/rtl/cavsel_host.sv", ROOT / "benches/rtl/tb_model.sv"]
    r = subprocess.run(["iverilog", "-g2012", "-s", "tb_model", "-o", str(run / "tb_model.vvp"),
                        *map(str, src)], capture_output=True, text=True)
    if r.returncode != 0:
        fail(f"iverilog failed:\n{r.stderr}")
    r = subprocess.run(["vvp", "-n", "tb_model.vvp", "+prog:access.prog", *args,
                        f"+mem={ROOT / 'tests/cases/cells_mem.hex'}"],
                       cwd=run, capture_output=True, text=True)
    (run / log).write_text(r.stdout + r.stderr)
    if r.returncode != 0 or re.search(r"^(VVP )?ERROR|^Error", r.stdout + r.stderr, re.M):
        fail(f"vvp failed or the model reported an error:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
    # accesses numbered from 1: 2 the worst write, 4 the cheapest read, 5 the worst read
    acc = {int(m.group(1)): (m.group(2), float(m.group(3)), float(m.group(4)))
           for m in re.finditer(r"model access (\d+) (read|write) e_pj=(\S+) dyn_pj=\S+ e100_pj=(\S+)",
                                r.stdout)}
    end = re.search(r"model t_dev_ns=(\S+) standby_na=(\S+) errors=(\d+) accesses=(\d+) "
                    r"read_errors=(\d+) params=(\d+) retention_na=(\S+)", r.stdout)
    kinds = [acc.get(k, ("",))[0] for k in range(1, 6)]
    if end is None or kinds != ["write", "write", "read", "read", "read"]:
        fail(f"model run: unexpected output:\n{r.stdout[-2000:]}")
    if int(end.group(6)) != (0 if params is None else len(params)):
        fail(f"model run: the model read {end.group(6)} parameters, "
             f"{0 if params is None else len(params)} given")
    return {"read_pj": acc[5][1], "write_pj": acc[2][1], "read_cheap_pj": acc[4][2],
            "develop_ns": float(end.group(1)), "standby_na": float(end.group(2)),
            "pin_errors": int(end.group(3)), "read_errors": int(end.group(5)),
            "ret_na": float(end.group(7))}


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

    for deck in ("blocks", "rest", "ret", "macro"):
        run_deck(deck, run, vdd, temp)
    print("model: ngspice CPU seconds: " + ", ".join(f"{k} {v:.1f}" for k, v in CPU.items())
          + f", total {sum(CPU.values()):.1f}", file=sys.stderr)
    try:
        blk = block_terms(run, vdd)
        rst = rest_terms(run)
        ret = ret_terms(run, vdd, temp)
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
        **{f"e_a{k}_pj": blk[f"e_a{k}"] for k in range(6)},
        "e_d_pj": blk["e_d"], "e_ce_rise_pj": blk["e_ce_rise"], "e_ce_fall_pj": blk["e_ce_fall"],
        "e_sw_mux_pj": blk["e_sw_mux"], "e_sw_pb_pj": blk["e_sw_pb"], "e_sw_seg_pj": blk["e_sw_seg"],
        "c_line_ff": blk["c_line_ff"], "i_cell_ua": blk["i_cell_ua"],
        "t_path_ns": blk["t_path_ns"], "t_wl_ns": blk["t_wl_ns"],
        "i_cell_half_ua": blk["i_cell_half_ua"],
    }
    # the periphery at rest holds the retention switch's driver (RET low); in retention its driver
    # with RET high takes that place, and the array on its raised ground the cells'
    i_per, i_ret = {}, {}
    for tc in TEMPS:
        g = tag[tc]
        i_per[tc] = rst[f"i_periphery_{g}_na"] + ret[f"i_sw_{g}_na"]
        i_ret[tc] = (rst[f"i_periphery_{g}_na"] + ret[f"i_sw_ret_{g}_na"]
                     + ret[f"i_array_ret_{g}_na"])
    for n, tc in enumerate(TEMPS):
        params[f"leak_t{n}_c"] = tc
        params[f"i_cell_off_t{n}_na"] = rst[f"i_cell_off_{tag[tc]}_na"]
        params[f"i_periphery_t{n}_na"] = i_per[tc]
        params[f"i_ret_t{n}_na"] = i_ret[tc]
    params["e_ret_entry_pj"] = ret["e_ret_entry_pj"]
    params["e_ret_exit_pj"] = ret["e_ret_exit_pj"]
    mdl = model_run(run, params)
    dfl = model_run(run, None)          # the model as delivered: its built-in typical parameters
    tr_standby = tr["tr_standby_na"]
    tc0 = int(round(temp))

    fig = {
        "read_pj": mdl["read_pj"], "write_pj": mdl["write_pj"], "read_cheap_pj": mdl["read_cheap_pj"],
        "develop_ns": mdl["develop_ns"], "standby_na": mdl["standby_na"],
        "tr_read_pj": tr["tr_read_pj"], "tr_write_pj": tr["tr_write_pj"],
        "tr_read_cheap_pj": tr["tr_read_cheap_pj"],
        "tr_develop_ns": tr["tr_develop_ns"], "tr_standby_na": tr_standby,
        "tr_standby_2us_na": tr["tr_standby_2us_na"],
        "read_error_pct": pct(mdl["read_pj"], tr["tr_read_pj"]),
        "write_error_pct": pct(mdl["write_pj"], tr["tr_write_pj"]),
        "read_cheap_error_pct": pct(mdl["read_cheap_pj"], tr["tr_read_cheap_pj"]),
        "develop_error_pct": pct(mdl["develop_ns"], tr["tr_develop_ns"]),
        "standby_error_pct": pct(mdl["standby_na"], tr_standby),
        "pin_errors": mdl["pin_errors"], "read_errors": mdl["read_errors"],
        # the model with no parameter file against the same transistor run (row model_defaults,
        # judged at tt, whose figures the built-in parameters are)
        "defaults_read_pj": dfl["read_pj"], "defaults_write_pj": dfl["write_pj"],
        "defaults_read_cheap_pj": dfl["read_cheap_pj"],
        "defaults_read_error_pct": pct(dfl["read_pj"], tr["tr_read_pj"]),
        "defaults_write_error_pct": pct(dfl["write_pj"], tr["tr_write_pj"]),
        "defaults_read_cheap_error_pct": pct(dfl["read_cheap_pj"], tr["tr_read_cheap_pj"]),
        "defaults_errors": dfl["pin_errors"] + dfl["read_errors"],
    }
    # the equation's terms, each as it enters one read or write (pJ), as the energy budget's table
    # lines them up for a read whose address changes (the worst access): the row's line holds the
    # wordline, "predecode lines, decoder inputs, address buffers" (every E_a,k, and predecoder B's
    # line that CE raises and drops); the control's holds "column select lines (on and off)", the
    # switch lines and the buffer chains (the rest of CE's rise and fall)
    leak_pj = vdd * mdl["standby_na"] * 1e-9 * T_ACC * 1e12
    e_addr = sum(blk[f"e_a{k}"] for k in range(6))
    e_ce = blk["e_ce_rise"] + blk["e_ce_fall"]
    e_row_addr = e_addr + blk["e_ce_row"]
    fig.update({
        "term_local_pj": 16 * blk["e_local"], "term_sel_pj": 4 * blk["e_sel"],
        "term_row_pj": blk["e_row"] + e_row_addr, "term_row_write_pj": blk["e_row_write"] + e_row_addr,
        "term_addr_pj": e_addr, "term_addr_all_pj": blk["e_a_all"],
        "term_ce_pj": e_ce, "term_data_pj": 4 * blk["e_d"],
        "term_swap_pj": blk["e_sw_mux"] + blk["e_sw_pb"] + blk["e_sw_seg"],
        "term_sense_pj": 2 * blk["e_sense_rise"] + 2 * blk["e_sense_fall"],
        "term_sense_hold_pj": 4 * blk["e_sense_hold"],
        "term_drive_pj": 4 * blk["e_drive"],
        "term_ctl_read_pj": blk["e_ctl_read"], "term_ctl_write_pj": blk["e_ctl_write"],
        # the energy budget's case: half the bits toggle (one rises, one falls, two hold); its sense
        # line holds the SAE line, which this model counts in the control term
        "term_sense_ctl_pj": (blk["e_ctl_read"] + e_ce - blk["e_ce_row"] + blk["e_sense_rise"]
                              + blk["e_sense_fall"] + 2 * blk["e_sense_hold"]),
        "read_dyn_pj": mdl["read_pj"] - leak_pj,
        "term_leak_pj": leak_pj,
        "c_line_ff": blk["c_line_ff"], "i_cell_ua": blk["i_cell_ua"],
        "t_path_ns": blk["t_path_ns"], "t_wl_ns": blk["t_wl_ns"],
        "leak_cells_na": 256 * rst[f"i_cell_off_{tag[tc0]}_na"],
        "leak_periphery_na": i_per[tc0],
    })
    for tc in TEMPS:
        fig[f"model_standby_{tag[tc]}_na"] = 256 * rst[f"i_cell_off_{tag[tc]}_na"] + i_per[tc]
    # retention: the model's current at the corner, the parameters at the three temperatures, the
    # array ground's settled level and the array's share at the corner temperature
    fig["ret_na"] = mdl["ret_na"]
    for tc in TEMPS:
        fig[f"ret_{tag[tc]}_na"] = i_ret[tc]
    fig["ret_array_na"] = ret[f"i_array_ret_{tag[tc0]}_na"]
    fig["ret_level_mv"] = ret[f"level_{tag[tc0]}_mv"]
    fig["e_ret_entry_pj"] = ret["e_ret_entry_pj"]
    fig["e_ret_exit_pj"] = ret["e_ret_exit_pj"]
    for k, v in blk.items():
        if k.startswith("rest_"):
            fig[k] = v
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
