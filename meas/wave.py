from __future__ import annotations

import os
import re
from typing import Iterable

import numpy as np

from .errors import MeasureError

_FUNC = re.compile(r"^([vi])\((.*)\)$")


def vector_key(name: str) -> str:
    """Normal form of a vector name: ngspice names are case-blind, v(n) is the node n, i(V) is V#branch.

    v(xdut.q) -> xdut.q ; XDUT.Q -> xdut.q ; i(Vdd) -> vdd#branch ; v(a,b) stays v(a,b).
    """
    s = name.strip().lower()
    m = _FUNC.match(s)
    if m and "," not in m.group(2):
        inner = m.group(2).strip()
        return inner if m.group(1) == "v" else inner + "#branch"
    return s


class Waveforms(dict):
    """Vectors of one wrdata file: keys are the header names exactly; look-up also by normal form.

    w["v(xdut.q)"], w["xdut.q"] and w["V(XDUT.Q)"] give the same array; an absent name raises
    MeasureError, never KeyError or a default.
    """

    def __init__(self, columns: dict[str, np.ndarray], path: str) -> None:
        super().__init__(columns)
        self.path = path
        self._norm: dict[str, str] = {}
        for name in columns:
            self._norm.setdefault(vector_key(name), name)

    def _resolve(self, name: str) -> str | None:
        if dict.__contains__(self, name):
            return name
        return self._norm.get(vector_key(name))

    def __getitem__(self, name: str) -> np.ndarray:
        key = self._resolve(name)
        if key is None:
            raise MeasureError(f"{self.path}: no vector {name!r}; it has {list(self.keys())}")
        return dict.__getitem__(self, key)

    def __contains__(self, name: object) -> bool:
        return isinstance(name, str) and self._resolve(name) is not None

    def get(self, name: str, default: object = None) -> object:  # noqa: D401 - dict API
        """As dict.get, with the normal-form look-up."""
        key = self._resolve(name)
        return default if key is None else dict.__getitem__(self, key)

    def require(self, names: Iterable[str]) -> None:
        """Raise MeasureError naming every vector of `names` that the file lacks."""
        missing = [n for n in names if n not in self]
        if missing:
            raise MeasureError(f"{self.path}: missing vectors {missing}; it has {list(self.keys())}")


# Reader for ngspice `wrdata` files written with `set wr_singlescale` and `set wr_vecnames`.
#
# The format, as ngspice 45 writes it: one header line of whitespace-separated vector names as they
# were typed in the wrdata command, node case kept but the v/i letter in lower case (`V(Aux)` is
# written `v(Aux)`, `I(Vdd)` is written `i(Vdd)`; `v(xdut.m)`, `vin#branch` as typed), the first
# being `time`; then one row per time point of numbers in %e format, one column per name.
# Without wr_singlescale every vector brings its own `time` column; without wr_vecnames there is no
# header. Both are refused.
def read_wrdata(path: str | os.PathLike[str], require: Iterable[str] = ()) -> Waveforms:
    """Read a wrdata file into {vector name: samples}; `time` is the first column.

    Raises MeasureError on a missing or empty file, no header, a header without the `time` scale
    first, a later time column that is not the same scale, ragged rows, a non-numeric or non-finite cell (NaN, inf), time going backwards,
    fewer than two rows, or any name in `require` that is absent. Nothing partial is returned.
    """
    p = os.fspath(path)
    try:
        with open(p, "r", encoding="ascii", errors="strict") as f:
            text = f.read()
    except FileNotFoundError:
        raise MeasureError(f"{p}: no such file (did the bench's wrdata run?)") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{p}: cannot read: {exc}") from None
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{p}: empty file")

    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise MeasureError(f"{p}: no header line (set wr_vecnames before wrdata)")
    if names[0].lower() != "time":
        raise MeasureError(f"{p}: first column is {names[0]!r}, not time (a transient is expected)")
    if len(names) < 2:
        raise MeasureError(f"{p}: header names no vector besides time")

    rows = lines[1:]
    if any(n.lower() == "time" for n in names[1:]) and rows and len(rows[0].split()) != len(names):
        raise MeasureError(f"{p}: several time columns (set wr_singlescale before wrdata)")
    if len(rows) < 2:
        raise MeasureError(f"{p}: {len(rows)} data row(s); at least 2 are needed")
    ncol = len(names)
    cells: list[list[str]] = []
    for k, line in enumerate(rows, start=2):
        parts = line.split()
        if len(parts) != ncol:
            what = "blank line" if not parts else f"{len(parts)} cells"
            raise MeasureError(f"{p}:{k}: {what}, header has {ncol} (ragged or truncated file)")
        cells.append(parts)
    try:
        data = np.array(cells, dtype=float)
    except ValueError:
        k, j, c = next(((k, j, c) for k, parts in enumerate(cells, start=2)
                        for j, c in enumerate(parts) if not _is_number(c)), (0, 0, "?"))
        raise MeasureError(f"{p}:{k}: non-numeric cell {c!r} in column {names[j]!r}") from None
    bad = ~np.isfinite(data)
    if bad.any():
        k, j = (int(x) for x in np.argwhere(bad)[0])
        raise MeasureError(f"{p}:{k + 2}: non-finite value {data[k, j]!r} in column {names[j]!r}")
    t = data[:, 0]
    back = np.diff(t) < 0.0
    if back.any():
        k = int(np.argmax(back))
        raise MeasureError(f"{p}:{k + 3}: time goes backwards ({t[k]!r} -> {t[k + 1]!r}); two runs in one file?")

    columns: dict[str, np.ndarray] = {}
    for j, name in enumerate(names):
        col = data[:, j].copy()
        if j > 0 and name.lower() == "time":
            # `wrdata FILE all` lists the scale vector again: accepted only when it is the same scale
            if not np.array_equal(col, t):
                raise MeasureError(f"{p}: several time columns (set wr_singlescale before wrdata)")
            continue
        if name in columns:
            if not np.array_equal(columns[name], col):
                raise MeasureError(f"{p}: vector {name!r} appears twice with different data")
            continue
        columns[name] = col
    w = Waveforms(columns, p)
    w.require(require)
    return w


def _is_number(s: str) -> bool:
    try:
        float(s)
    except ValueError:
        return False
    return True


__all__ = ["Waveforms", "read_wrdata", "vector_key"]
