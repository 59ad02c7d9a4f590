import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, crossing, read_wrdata, supply_energy, vector_key

TAU = 1e-9            # rd * cd = 1k * 1p
VDD = 1.8

DECK = """* meas known-answer deck: DC load, RC discharge, RC charge inside a subcircuit
.subckt rcx a
r1 a m 1k
c1 m 0 1p
.ends
vdd vdd 0 dc 1.8
rload vdd 0 180k
vaux AUX 0 dc 1.8
xdut AUX rcx
rd q 0 1k
cd q 0 1p
.ic v(q)=1.8 v(xdut.m)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 5n 0 1p uic
wrdata {out} v(q) i(vdd) v(xdut.m) V(Aux) vaux#branch
.endc
.end
"""
# ngspice writes the names as typed, node case kept, but the function letter in lower case: V(Aux) -> v(Aux)
HEADER = ["time", "v(q)", "i(vdd)", "v(xdut.m)", "v(Aux)", "vaux#branch"]


def run_ngspice(tmp_path: Path) -> Path:
    """Write the deck, run ngspice in batch mode, return the wrdata file; any failure fails the test."""
    exe = shutil.which("ngspice")
    assert exe is not None, "ngspice is not on PATH: this test needs it and must not be skipped"
    out = tmp_path / "rc.txt"
    deck = tmp_path / "rc.sp"
    deck.write_text(DECK.format(out=out.name))
    r = subprocess.run([exe, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                       timeout=300)
    assert r.returncode == 0, f"ngspice failed:\n{r.stdout}\n{r.stderr}"
    assert out.is_file(), f"ngspice wrote no {out.name}:\n{r.stdout}\n{r.stderr}"
    return out


@pytest.fixture(scope="module")
def wrfile(tmp_path_factory: pytest.TempPathFactory) -> Path:
    return run_ngspice(tmp_path_factory.mktemp("ngspice"))


def test_header_and_lookup(wrfile: Path) -> None:
    w = read_wrdata(wrfile, require=["q", "i(vdd)", "xdut.m"])
    assert list(w.keys()) == HEADER                      # names exactly as typed, case kept
    assert w["v(xdut.m)"] is w["xdut.m"] is w["V(XDUT.M)"]
    assert w["i(vdd)"] is w["vdd#branch"] is w["I(Vdd)"]
    assert w["v(Aux)"] is w["V(AUX)"] is w["aux"] is w["v(aux)"]
    assert w["i(vaux)"] is w["vaux#branch"]
    assert "xdut.m" in w and "v(nothere)" not in w and w.get("nothere") is None
    n = w["time"].size
    assert n > 1000 and all(v.shape == (n,) for v in w.values())
    assert np.all(np.diff(w["time"]) > 0)


def test_values_known_answers(wrfile: Path) -> None:
    w = read_wrdata(wrfile)
    t = w["time"]
    # i(vdd) is into the + terminal: the supply delivering 1.8 V / 180k = 10 uA reads -10 uA
    assert np.allclose(w["i(vdd)"], -10e-6, rtol=1e-9, atol=0)
    assert supply_energy(t, VDD, w["i(vdd)"], 1e-9, 4e-9) == pytest.approx(
        VDD * 10e-6 * 3e-9, rel=1e-9)
    # RC discharge from 1.8 V crosses 1.68 V at -tau ln(1 - 0.12/1.8) (1 ps steps: within 0.1 ps)
    t_q = crossing(t, w["q"], VDD - 0.12, "fall")
    assert t_q == pytest.approx(-TAU * math.log(1 - 0.12 / VDD), abs=0.1e-12)
    # the subcircuit node charges as 1.8 (1 - exp(-t/tau)): half supply at tau ln 2
    assert crossing(t, w["xdut.m"], VDD / 2, "rise") == pytest.approx(TAU * math.log(2), abs=0.1e-12)


def lines_of(path: Path) -> list[str]:
    return path.read_text().splitlines()


def corrupt(wrfile: Path, tmp_path: Path, edit) -> Path:
    lines = lines_of(wrfile)
    bad = tmp_path / "bad.txt"
    bad.write_text("\n".join(edit(lines)) + "\n")
    return bad


def _cell(lines: list[str], row: int, col: int, text: str) -> list[str]:
    parts = lines[row].split()
    parts[col] = text
    lines[row] = " ".join(parts)
    return lines


CORRUPTIONS = {
    "ragged row": (lambda L: L[:10] + [" ".join(L[10].split()[:-1])] + L[11:], "ragged"),
    "row with an extra cell": (lambda L: L[:10] + [L[10] + " 1.00000000e+00"] + L[11:], "ragged"),
    "truncated mid-line": (lambda L: L[:-1] + [L[-1][:20]], "ragged"),
    "blank line inside": (lambda L: L[:10] + [""] + L[10:], "blank line"),
    "non-numeric cell": (lambda L: _cell(L, 50, 2, "1.2.3e-05"), "non-numeric"),
    "NaN cell": (lambda L: _cell(L, 60, 3, "nan"), "non-finite"),
    "-nan cell": (lambda L: _cell(L, 61, 1, "-nan"), "non-finite"),
    "inf cell": (lambda L: _cell(L, 62, 1, "inf"), "non-finite"),
    "no header": (lambda L: L[1:], "no header"),
    "header only": (lambda L: L[:1], "data row"),
    "one row": (lambda L: L[:2], "data row"),
    "time backwards": (lambda L: L + L[1:5], "backwards"),
    "appended second run": (lambda L: L + L, "non-numeric"),
    "no singlescale": (lambda L: ["time v(q) time i(vdd)"] + L[1:], "wr_singlescale"),
    "first column not time": (lambda L: ["v-sweep" + L[0][5:]] + L[1:], "not time"),
    "time alone": (lambda L: ["time"] + [x.split()[0] for x in L[1:]], "no vector"),
    "duplicate name, other data": (lambda L: [L[0].replace("i(vdd)", "v(q)")] + L[1:], "twice"),
}


@pytest.mark.parametrize("name", list(CORRUPTIONS))
def test_corrupted_copy_raises(wrfile: Path, tmp_path: Path, name: str) -> None:
    edit, msg = CORRUPTIONS[name]
    bad = corrupt(wrfile, tmp_path, edit)
    with pytest.raises(MeasureError, match=msg):
        read_wrdata(bad)


def test_untouched_copy_reads(wrfile: Path, tmp_path: Path) -> None:
    # the corruption helper itself changes nothing when the edit is the identity
    good = corrupt(wrfile, tmp_path, lambda L: L)
    assert np.array_equal(read_wrdata(good)["q"], read_wrdata(wrfile)["q"])


def test_same_vector_twice_is_accepted(wrfile: Path, tmp_path: Path) -> None:
    twice = corrupt(wrfile, tmp_path, lambda L: [x + " " + x.split()[1] for x in L])
    w = read_wrdata(twice)
    assert list(w.keys()) == HEADER


def test_missing_empty_unreadable_and_absent(wrfile: Path, tmp_path: Path) -> None:
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "never_written.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(empty)
    blank = tmp_path / "blank.txt"
    blank.write_text("\n  \n\n")
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(blank)
    binary = tmp_path / "binary.txt"
    binary.write_bytes(b"time v(q)\n0 \xff\n")
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(binary)
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path)                            # a folder, not a file
    w = read_wrdata(wrfile)
    with pytest.raises(MeasureError, match="no vector 'v\\(xdut.q\\)'"):
        w["v(xdut.q)"]
    with pytest.raises(MeasureError, match="missing vectors \\['i\\(vpc\\)'\\]"):
        read_wrdata(wrfile, require=["q", "i(vpc)"])


def test_vector_key() -> None:
    assert vector_key("V(XDUT.Q)") == vector_key("xdut.q") == "xdut.q"
    assert vector_key("i(Vdd)") == vector_key("VDD#branch") == "vdd#branch"
    assert vector_key("v(q:1)") == "q:1"
    assert vector_key("v(a,b)") == "v(a,b)"               # a difference stays as written
    assert vector_key("v(vdd)") != vector_key("i(vdd)")


def test_repeated_time_scale_is_accepted(wrfile: Path, tmp_path: Path) -> None:
    # `wrdata FILE all` writes the scale vector again as a column of its own
    again = corrupt(wrfile, tmp_path, lambda L: [x + " " + x.split()[0] for x in L])
    w = read_wrdata(again)
    assert list(w.keys()) == HEADER


def test_repeated_time_with_other_values_raises(wrfile: Path, tmp_path: Path) -> None:
    other = corrupt(wrfile, tmp_path, lambda L: [L[0] + " time"] + [x + " " + x.split()[1] for x in L[1:]])
    with pytest.raises(MeasureError, match="several time columns"):
        read_wrdata(other)
