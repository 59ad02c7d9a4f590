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
