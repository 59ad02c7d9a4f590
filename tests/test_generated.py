import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pattern_def as pd  # noqa: E402


def test_pattern_program_is_current() -> None:
    assert (ROOT / "tests/cases/pattern.prog").read_text() == pd.prog_text()


def test_cell_start_values_are_current() -> None:
    assert (ROOT / "tests/cases/cells_ic.spice").read_text() == pd.ic_text()
    assert (ROOT / "tests/cases/cells_save.spice").read_text() == pd.save_text()
    assert (ROOT / "tests/cases/cells_mem.hex").read_text() == pd.mem_text()
    assert (ROOT / "tests/cases/model_ic.spice").read_text() == pd.model_ic_text()
    assert (ROOT / "tests/cases/model_ic_b.spice").read_text() == pd.model_ic_text(half_select=True)


def test_pattern_definition() -> None:
    acc = pd.accesses()
    assert len(acc) == 32
    assert [k for k, _, _ in acc] == ["W"] * 8 + ["R"] * 8 + ["W"] * 8 + ["R"] * 8
    # eight words, first and last row of each segment at two mux positions
    assert sorted({a for _, a, _ in acc}) == sorted(4 * r + c for r in (0, 7, 8, 15) for c in (0, 3))
    # a checkerboard and its inverse, and every cell starts at the opposite of the first pattern
    for r, c in pd.WORDS:
        assert pd.word_value(r, c, False) in (0x5, 0xA)
        assert pd.word_value(r, c, True) == pd.word_value(r, c, False) ^ 0xF
        start = sum(pd.start_bit(r, 4 * b + c) << b for b in range(4))
        assert start == pd.word_value(r, c, True)
    assert sum(pd.in_words(r, col) for r, col in pd.cells()) == 32
