import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_controller_sequence_bench(tmp_path: Path) -> None:
    vvp = tmp_path / "tb_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), str(ROOT / "rtl/cavsel_ctrl.sv"),
                    str(ROOT / "benches/rtl/tb_ctrl.sv")], check=True, cwd=tmp_path)
    out = subprocess.run(["vvp", "-n", str(vvp)], check=True, cwd=tmp_path, capture_output=True,
                         text=True, timeout=300).stdout
    last = [ln for ln in out.splitlines() if ln.strip()][-1]
    m = re.fullmatch(r"\s*(\d+) passed, (\d+) failed\s*", last)
    assert m, f"no closing line: {last!r}"
    assert int(m.group(1)) > 0 and int(m.group(2)) == 0, last


# The bench host's retention op (benches/rtl/cavsel_host.sv, "S n") against the model, the clock
# stopped for 1 us in each retention (benches/rtl/tb_host.sv). Rising-edge indices: the first
# access's C0 is edge 5 (137.5 ns), as in the transistor benches.
HOST_PROG = """# write, retention of 3 edges, read back; two back to back; an idle gap; retention of 1, read
W 5 a
S 3
R 5 a
W 6 3
I 2
S 1
R 6 3
"""


def test_host_retention_op(tmp_path: Path) -> None:
    vvp = tmp_path / "tb_host.vvp"
    src = ["rtl/cavsel_ctrl.sv", "rtl/cavsel_model.sv", "benches/rtl/cavsel_host.sv", "benches/rtl/tb_host.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_host", "-o", str(vvp), *[str(ROOT / s) for s in src]],
                   check=True, cwd=tmp_path)
    (tmp_path / "ret.prog").write_text(HOST_PROG)
    out = subprocess.run(["vvp", "-n", str(vvp), "+prog:ret.prog", "+stop=1000",
                          f"+mem={ROOT / 'tests/cases/cells_mem.hex'}"], check=True, cwd=tmp_path,
                         capture_output=True, text=True, timeout=120).stdout
    assert "ERROR" not in out, out
    assert "program done at" in out and "4 accesses, 0 read errors, 2 retentions" in out, out
    assert re.search(r"host model errors=0 rets=2 stops=2", out), out
    ev = [(m[1], m[2], int(m[3])) for m in re.finditer(r"host (RET|CE|fin) ?(rise|fall)? ?(\d+)", out)]
    ev = [(a + (" " + b if b else ""), k) for a, b, k in ev]
    # W at 5 (done seen at 9): ret_req raised after 9, RET up at 10, ret_ack seen at 11..13, ret_req
    # lowered, RET down at 14; the read held through the wake starts at 14 + 4; the write follows
    # back to back at 22; two idle edges (26, 27), ret_req after 28, RET 29..30, down at 31, the read
    # at 35 and fin one edge after its done (39)
    assert ev == [("CE rise", 5), ("RET rise", 10), ("RET fall", 14), ("CE rise", 18),
                  ("RET rise", 29), ("RET fall", 31), ("CE rise", 35), ("fin", 40)], ev
