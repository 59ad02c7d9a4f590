import numpy as np
import pytest

from meas import MeasureError, compare_words, ever_flipped, flips, level, sample_bits, word

VDD = 1.8
T_BIT, T_EDGE = 100e-9, 1e-9                    # one word per 100 ns access, 1 ns edges


def pulse_train(bits: np.ndarray, t: np.ndarray) -> np.ndarray:
    """Level bits[k] * VDD held over [k T_BIT, (k+1) T_BIT), with linear edges of T_EDGE at each start."""
    knots_t, knots_v = [], []
    for k, b in enumerate(bits):
        knots_t += [k * T_BIT + T_EDGE, (k + 1) * T_BIT]
        knots_v += [b * VDD, b * VDD]
    return np.interp(t, [0.0] + knots_t, [bits[0] * VDD] + knots_v)


def stream(words: list[int], t: np.ndarray) -> list[np.ndarray]:
    return [pulse_train(np.array([(w >> b) & 1 for w in words]), t) for b in range(4)]


EXPECTED = [int(x) for x in np.random.default_rng(7).integers(0, 16, 16)]
PLANTED = {3: 0b0010, 9: 0b1001, 14: 0b0100}     # word index -> bits flipped on the way


def test_pulse_train_with_planted_wrong_bits() -> None:
    got_words = [w ^ PLANTED.get(k, 0) for k, w in enumerate(EXPECTED)]
    t = np.arange(0.0, len(EXPECTED) * T_BIT, 0.25e-9)
    q = stream(got_words, t)
    times = (np.arange(len(EXPECTED)) + 0.5) * T_BIT
    read = [word(b) for b in sample_bits(t, q, times, VDD)]
    assert read == got_words
    errors, misses = compare_words(EXPECTED, read)
    assert errors == sum(bin(m).count("1") for m in PLANTED.values()) == 4
    assert [k for k, _, _ in misses] == sorted(PLANTED)
    assert {k: e ^ g for k, e, g in misses} == PLANTED
    assert all(e == EXPECTED[k] for k, e, _ in misses)
    assert compare_words(EXPECTED, EXPECTED) == (0, [])


def test_sample_inside_an_edge_is_undecided() -> None:
    words = [0b0000, 0b1111]
    t = np.arange(0.0, 2 * T_BIT, 0.1e-9)
    q = stream(words, t)
    assert sample_bits(t, q, [T_BIT + 2 * T_EDGE], VDD) == [[1, 1, 1, 1]]
    with pytest.raises(MeasureError, match="undecided"):
        sample_bits(t, q, [0.5 * T_BIT, T_BIT + 0.5 * T_EDGE], VDD)


@pytest.mark.parametrize("frac,bit", [(0.0, 0), (0.29, 0), (0.71, 1), (1.0, 1)])
def test_decided_levels(frac: float, bit: int) -> None:
    t = np.array([0.0, 1e-9])
    assert sample_bits(t, [np.full(2, frac * VDD)], [0.5e-9], VDD) == [[bit]]


@pytest.mark.parametrize("frac", [0.3, 0.45, 0.5, 0.55, 0.7])
def test_undecided_levels(frac: float) -> None:
    t = np.array([0.0, 1e-9])
    with pytest.raises(MeasureError, match="undecided"):
        sample_bits(t, [np.full(2, frac * VDD)], [0.5e-9], VDD)


def test_level_bounds() -> None:
    assert level(0.71 * VDD, VDD) == 1
    assert level(VDD, VDD) == 1
    assert level(0.29 * VDD, VDD) == 0
    assert level(-0.05, VDD) == 0
    for frac in (0.3, 0.5, 0.7):
        assert level(frac * VDD, VDD) is None
    with pytest.raises(MeasureError, match="positive"):
        level(1.0, 0.0)
    with pytest.raises(MeasureError, match="level of"):
        level(float("nan"), VDD)


def test_word_bit_order() -> None:
    assert word([1, 0, 0, 0]) == 1
    assert word([1, 0, 1, 1]) == 0b1101
    assert word([0, 0, 0, 1]) == 8


def test_ever_flipped_catches_a_flip_undone_later() -> None:
    start = {(r, c): (r + c) % 2 for r in range(16) for c in range(16)}
    stray = dict(start)
    stray[(5, 7)] ^= 1                            # a stray write ...
    stray[(12, 0)] ^= 1
    restored = dict(stray)
    restored[(5, 7)] ^= 1                         # ... undone by a later access
    assert flips(start, restored) == [(12, 0)]
    assert flips(start, start) == []
    assert ever_flipped(start, [start, stray, restored]) == [(5, 7), (12, 0)]
    assert ever_flipped(start, [restored]) == [(12, 0)]


def test_flips_raise_on_missing_or_bad_cells() -> None:
    start = {"a": 0, "b": 1}
    with pytest.raises(MeasureError, match="missing now \\['b'\\]"):
        flips(start, {"a": 0})
    with pytest.raises(MeasureError, match="not in start \\['c'\\]"):
        flips(start, {"a": 0, "b": 1, "c": 0})
    with pytest.raises(MeasureError, match="missing now \\['b'\\]"):
        ever_flipped(start, [start, {"a": 1}])
    with pytest.raises(MeasureError, match="not 0 or 1"):
        flips(start, {"a": 0, "b": 0.5})
    with pytest.raises(MeasureError, match="not 0 or 1"):
        flips({"a": True, "b": 1}, start)
    with pytest.raises(MeasureError, match="holds no cells"):
        flips({}, {})
    with pytest.raises(MeasureError, match="no snapshots"):
        ever_flipped(start, [])


def test_words_raise_on_bad_input() -> None:
    with pytest.raises(MeasureError, match="no bits"):
        word([])
    with pytest.raises(MeasureError, match="not 0 or 1"):
        word([1, 2, 0, 0])
    with pytest.raises(MeasureError, match="3 expected words, 2 read"):
        compare_words([1, 2, 3], [1, 2])
    with pytest.raises(MeasureError, match="no words"):
        compare_words([], [])
    with pytest.raises(MeasureError, match="read word 1 is 16"):
        compare_words([1, 2], [1, 16])
    with pytest.raises(MeasureError, match="expected word 0 is -1"):
        compare_words([-1], [0])
    with pytest.raises(MeasureError, match="not a 4-bit word"):
        compare_words([1.0], [1])
    assert compare_words([255], [0], width=8) == (8, [(0, 255, 0)])


def test_sample_bits_raise_on_bad_input() -> None:
    t = np.linspace(0.0, 1e-9, 11)
    y = np.full_like(t, VDD)
    with pytest.raises(MeasureError, match="no signals"):
        sample_bits(t, [], [0.5e-9], VDD)
    with pytest.raises(MeasureError, match="positive voltage"):
        sample_bits(t, [y], [0.5e-9], 0.0)
    with pytest.raises(MeasureError, match="non-empty"):
        sample_bits(t, [y], [], VDD)
    with pytest.raises(MeasureError, match="non-empty"):
        sample_bits(t, [y], [float("nan")], VDD)
    with pytest.raises(MeasureError, match="outside the waveform"):
        sample_bits(t, [y], [0.5e-9, 2e-9], VDD)
    with pytest.raises(MeasureError, match="signal 1 has shape"):
        sample_bits(t, [y, y[:-1]], [0.5e-9], VDD)
