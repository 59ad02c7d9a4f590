import math
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Known answers of the real-number model's equations (rtl/cavsel_model.sv), with round parameters:
# the controller runs the access bench's program (write 42, write 21, read 42 twice, read 21), as
# the model bench runs it; back-to-back reads of other addresses; and the retention current, entry
# and exit on the model's own pins (benches/rtl/tb_model_ret.sv).
PARAMS = {
    "vdd": 2.0, "temp": 27, "t_acc_ns": 100,
    "e_local_pj": 0.01, "e_sel_pj": 0.1, "e_row_pj": 0.2,
    "e_sense_rise_pj": 0.3, "e_sense_fall_pj": 0.25, "e_sense_hold_pj": 0.15, "e_drive_pj": 0.05,
    "e_ctl_read_pj": 0.6, "e_ctl_write_pj": 0.5,
    "e_a0_pj": 0.001, "e_a1_pj": 0.002, "e_a2_pj": 0.004, "e_a3_pj": 0.008, "e_a4_pj": 0.016,
    "e_a5_pj": 0.032, "e_d_pj": 0.0005, "e_ce_rise_pj": 0.07, "e_ce_fall_pj": 0.09,
    "e_sw_mux_pj": 0.11, "e_sw_pb_pj": 0.13, "e_sw_seg_pj": 0.17,
    "c_line_ff": 40.0, "i_cell_ua": 100.0, "i_cell_half_ua": 10.0, "t_path_ns": 0.1, "t_wl_ns": 0.3,
    "leak_t0_c": -40, "i_cell_off_t0_na": 0.01, "i_periphery_t0_na": 1.0,
    "leak_t1_c": 27, "i_cell_off_t1_na": 0.1, "i_periphery_t1_na": 10.0,
    "leak_t2_c": 85, "i_cell_off_t2_na": 1.0, "i_periphery_t2_na": 100.0,
    "i_ret_t0_na": 0.5, "i_ret_t1_na": 5.0, "i_ret_t2_na": 50.0,
    "e_ret_entry_pj": 0.3, "e_ret_exit_pj": 0.7,
}


def run_model(tmp_path: Path, extra: list[str] = (), prog: str | None = None) -> str:
    vvp = tmp_path / "tb_model.vvp"
    src = ["rtl/cavsel_ctrl.sv", "rtl/cavsel_model.sv", "benches/rtl/cavsel_host.sv",
           "benches/rtl/tb_model.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "tb_model", "-o", str(vvp), *[str(ROOT / s) for s in src]],
                   check=True)
    (tmp_path / "p.params").write_text("".join(f"{k} {v}\n" for k, v in PARAMS.items()))
    if prog is None:
        shutil.copy(ROOT / "tests/cases/access.prog", tmp_path / "access.prog")
    else:
        (tmp_path / "access.prog").write_text(prog)
    return subprocess.run(["vvp", "-n", str(vvp), "+prog:access.prog", "+params=p.params",
                           f"+mem={ROOT / 'tests/cases/cells_mem.hex'}", *extra], cwd=tmp_path,
                          check=True, capture_output=True, text=True, timeout=120).stdout


def accesses(out: str) -> dict[int, tuple[str, float, float]]:
    """K -> (kind, e_pj from C0 to CE's fall after it, e100_pj from C0 for 100 ns)."""
    return {int(k): (kind, float(e), float(e100)) for k, kind, e, e100 in
            re.findall(r"model access (\d+) (read|write) e_pj=(\S+) dyn_pj=\S+ e100_pj=(\S+)", out)}


def end_line(out: str) -> re.Match:
    end = re.search(r"t_dev_ns=(\S+) standby_na=(\S+) errors=(\d+) accesses=(\d+) read_errors=(\d+) params=(\d+)", out)
    assert end and int(end.group(3)) == 0 and int(end.group(5)) == 0, out
    assert int(end.group(6)) == len(PARAMS)
    return end


def leak_pj() -> float:
    p = PARAMS
    return p["vdd"] * (256 * p["i_cell_off_t1_na"] + p["i_periphery_t1_na"]) * 1e-9 * 100e-9 * 1e12


def test_model_equations(tmp_path: Path) -> None:
    out = run_model(tmp_path)
    acc = accesses(out)
    end = end_line(out)
    p = PARAMS
    assert int(end.group(4)) == 5 and [acc[k][0] for k in range(1, 6)] == ["write"] * 2 + ["read"] * 3
    leak_na = 256 * p["i_cell_off_t1_na"] + p["i_periphery_t1_na"]          # 35.6 nA at 27 C
    assert math.isclose(float(end.group(2)), leak_na, rel_tol=1e-6)
    every_a = sum(p[f"e_a{k}_pj"] for k in range(6))
    ce = p["e_ce_rise_pj"] + p["e_ce_fall_pj"]
    # the worst write (21 with 5 after 42 with a and an idle cycle): 16 E_local + 4 E_sel + E_row
    # + 4 E_drive + E_ctl,write, every address bit and every D bit changed, CE rose and fell
    e_w = 16 * 0.01 + 4 * 0.1 + 0.2 + 4 * 0.05 + 0.5 + every_a + 4 * p["e_d_pj"] + ce + leak_pj()
    assert math.isclose(acc[2][1], e_w, abs_tol=2e-6)
    # the first write (42 with a after reset's 0): address bits 1, 3, 5 and D bits 1, 3 changed
    e_w1 = (16 * 0.01 + 4 * 0.1 + 0.2 + 4 * 0.05 + 0.5 + p["e_a1_pj"] + p["e_a3_pj"] + p["e_a5_pj"]
            + 2 * p["e_d_pj"] + ce + leak_pj())
    assert math.isclose(acc[1][1], e_w1, abs_tol=2e-6)
    # the cheapest read (42 again, back to back): nothing but the access; Q holds on every bit
    e_c = 16 * 0.01 + 4 * 0.1 + 0.2 + 4 * 0.15 + 0.6 + leak_pj()
    assert math.isclose(acc[4][2], e_c, abs_tol=2e-6)
    # the worst read (21 after 42 and an idle cycle, Q a to 5: bits 0 and 2 rise, 1 and 3 fall)
    e_r = 16 * 0.01 + 4 * 0.1 + 0.2 + 2 * 0.3 + 2 * 0.25 + 0.6 + every_a + ce + leak_pj()
    assert math.isclose(acc[5][1], e_r, abs_tol=2e-6)
    assert math.isclose(acc[5][2], e_r - p["e_ce_fall_pj"], abs_tol=2e-6)
    # t_dev: a t + (1 - a) t^2 / (2 t_wl) = C 120 mV / I with a = 0.1, t_c = 0.048 ns
    a, t_wl, t_c = 0.1, 0.3, 40.0 * 0.12 / 100.0
    b = (1 - a) / (2 * t_wl)
    t1 = (-a + math.sqrt(a * a + 4 * b * t_c)) / (2 * b)
    assert math.isclose(float(end.group(1)), 0.1 + t1, rel_tol=1e-5)


def test_model_back_to_back_address_changes(tmp_path: Path) -> None:
    # 21, 22, 42 back to back: 21 to 22 moves the mux position (A1 A0), 22 to 42 moves A5..A2 (the
    # segment and row predecoder B); CE rises before the first and falls after the last only
    out = run_model(tmp_path, prog="R 21 a\nR 22 5\nR 42 a\n")
    acc = accesses(out)
    end_line(out)
    p = PARAMS
    base = 16 * 0.01 + 4 * 0.1 + 0.2 + 2 * 0.3 + 2 * 0.25 + 0.6 + leak_pj()     # every Q bit changes
    e2 = base + p["e_a0_pj"] + p["e_a1_pj"] + p["e_sw_mux_pj"]
    assert math.isclose(acc[2][1], e2, abs_tol=2e-6)
    e3 = (base + p["e_a2_pj"] + p["e_a3_pj"] + p["e_a4_pj"] + p["e_a5_pj"] + p["e_sw_pb_pj"]
          + p["e_sw_seg_pj"] + p["e_ce_fall_pj"])
    assert math.isclose(acc[3][1], e3, abs_tol=2e-6)


def test_model_leakage_interpolates_log_against_temperature(tmp_path: Path) -> None:
    # halfway between 27 and 85 C, each leakage is the geometric mean of its two points
    out = run_model(tmp_path, ["+temp=56", "+tend=1"])
    got = float(re.search(r"standby_na=(\S+)", out).group(1))
    want = 256 * math.sqrt(0.1 * 1.0) + math.sqrt(10.0 * 100.0)
    assert math.isclose(got, want, rel_tol=1e-6)


def run_retention(tmp_path: Path, extra: list[str] = ()) -> dict[str, float]:
    vvp = tmp_path / "tb_model_ret.vvp"
    src = ["rtl/cavsel_model.sv", "benches/rtl/tb_model_ret.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_model_ret", "-o", str(vvp),
                    *[str(ROOT / s) for s in src]], check=True)
    (tmp_path / "p.params").write_text("".join(f"{k} {v}\n" for k, v in PARAMS.items()))
    out = subprocess.run(["vvp", "-n", str(vvp), "+params=p.params", *extra], cwd=tmp_path, check=True,
                         capture_output=True, text=True, timeout=120).stdout
    m = re.search(r"^ret (.*)$", out, re.M)
    assert m, out
    return {k: float(v) for k, v in re.findall(r"(\w+)=(\S+)", m.group(1))}


def test_model_retention_energy_and_pin_checks(tmp_path: Path) -> None:
    got = run_retention(tmp_path)
    p = PARAMS
    assert got["params"] == len(PARAMS)
    # two pin errors: CE high in retention, and CE rising 30 ns after RET fell (wake 50 ns); the
    # pulse 60 ns after is none
    assert got["errors"] == 2 and got["entries"] == 1
    leak_na = 256 * p["i_cell_off_t1_na"] + p["i_periphery_t1_na"]          # 35.6 nA at 27 C
    assert math.isclose(got["standby_na"], leak_na, rel_tol=1e-6)
    assert math.isclose(got["retention_na"], p["i_ret_t1_na"], rel_tol=1e-6)
    # 20.1 us: 10 us in retention (100 to 10100 ns) at I_ret, 10.1 us at I_leak, one entry, one
    # exit, and three CE pulses (no access: each is CE's rise and fall alone)
    e = p["vdd"] * (leak_na * 10.1e-6 + p["i_ret_t1_na"] * 10.0e-6) * 1e-9 * 1e12
    e += p["e_ret_entry_pj"] + p["e_ret_exit_pj"] + 3 * (p["e_ce_rise_pj"] + p["e_ce_fall_pj"])
    assert math.isclose(got["e_total_pj"], e, rel_tol=1e-6)


def test_model_retention_current_interpolates_log_against_temperature(tmp_path: Path) -> None:
    got = run_retention(tmp_path, ["+temp=-6.5"])
    # halfway between -40 and 27 C: the geometric mean of the two points
    assert math.isclose(got["retention_na"], math.sqrt(0.5 * 5.0), rel_tol=1e-6)
