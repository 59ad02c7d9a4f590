#!/usr/bin/env python3
"""The coupling bench: line-to-line capacitance of the drawn column slice, from its extraction.

Run by signoff as a command bench (cell = cavsel_colslice): it starts in the project's root and
reads the capacitors of the slice's subcircuit in $SIGNOFF_NETLIST (the extracted netlist that the
sign-off gives its benches, with the schematic's net names). Each figure is the sum of every
capacitor between the two nets, in fF:
  g_gb_ff           the largest over the four columns of G_c to GB_c (the column's global pair)
  gc_gbc_ff         the same for each column c (printed, no row)
  dl_dlb_ff         DL to DLB (the data lines)
  sae_xp_ff         SAE to the StrongARM's inner node XP
  sae_xn_ff         SAE to XN
  sae_mismatch_pct  100 |sae_xp_ff - sae_xn_ff| / max(sae_xp_ff, sae_xn_ff)
and each a net's whole wiring capacitance (every capacitor on the net, whatever the other net):
  ctl_line_max_ff   the largest over the control lines that cross the slices edge to edge (S*, SB*,
                    CS*, CSB*, PCB*), its name on stderr
  sae_ff            SAE
It exits non-zero, with an ERROR line, when the subcircuit or one of the nets is missing.
"""
from __future__ import annotations

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

CELL = "cavsel_colslice"
# net names as the extraction gives them (the schematic's; an inner net of a leaf as instance_net)
NETS = {
    "dl": ["dl"],
    "dlb": ["dlb"],
    "sae": ["sae"],
    "xp": ["xsa_xp", "xp"],
    "xn": ["xsa_xn", "xn"],
}
for c in range(4):
    NETS[f"g{c}"] = [f"g{c}"]
    NETS[f"gb{c}"] = [f"gb{c}"]

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def fail(msg: str) -> None:
    print(f"ERROR coupling: {msg}")
    sys.exit(1)


def value(tok: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", tok)
    if not m:
        raise ValueError(tok)
    unit = m.group(2).lower()
    return float(m.group(1)) * (SUFFIX.get(unit[:1], 1.0) if unit else 1.0)


def subckt_lines(path: Path) -> list[str]:
    """The slice's subcircuit, continuation lines joined."""
    out: list[str] = []
    inside = False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == CELL if len(low.split()) > 1 else False
            continue
        if inside and low.startswith(".ends"):
            return out
        if not inside or not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out if inside else []


def main() -> None:
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        fail("SIGNOFF_NETLIST is not set: run this bench through signoff")
    lines = subckt_lines(Path(netlist))
    if not lines:
        fail(f"no subcircuit {CELL} in {netlist}")
    caps: dict[frozenset, float] = defaultdict(float)
    seen: set[str] = set()
    for line in lines:
        tok = line.split()
        for t in tok[1:]:
            if "=" not in t:
                seen.add(t.lower())
        if tok[0][0] in "cC" and len(tok) >= 4:
            a, b = tok[1].lower(), tok[2].lower()
            try:
                caps[frozenset((a, b))] += value(tok[3])
            except ValueError:
                fail(f"unreadable capacitor: {line}")
    name = {}
    for key, cands in NETS.items():
        found = [c for c in cands if c in seen]
        if not found:
            fail(f"net {key} ({' or '.join(cands)}) is missing from {CELL}")
        name[key] = found[0]

    def ff(a: str, b: str) -> float:
        return caps.get(frozenset((name[a], name[b])), 0.0) * 1e15

    cols = [ff(f"g{c}", f"gb{c}") for c in range(4)]
    for c, v in enumerate(cols):
        print(f"g{c}_gb{c}_ff = {v:.4f}")
    xp, xn = ff("sae", "xp"), ff("sae", "xn")
    print(f"g_gb_ff = {max(cols):.4f}")
    print(f"dl_dlb_ff = {ff('dl', 'dlb'):.4f}")
    print(f"sae_xp_ff = {xp:.4f}")
    print(f"sae_xn_ff = {xn:.4f}")
    big = max(xp, xn)
    if big <= 0:
        fail("no capacitance between SAE and XP or XN")
    print(f"sae_mismatch_pct = {100.0 * abs(xp - xn) / big:.2f}")
    total: dict[str, float] = defaultdict(float)
    for pair, cap in caps.items():
        for n in pair:
            total[n] += cap * 1e15
    ctl = {n: v for n, v in total.items() if re.fullmatch(r"(s|sb)[01]_[0-3]|csb?[0-3]|pcb[01]", n)}
    if len(ctl) != 26:
        fail(f"found {len(ctl)} of the 26 control lines (S, SB, CS, CSB, PCB)")
    worst = max(ctl, key=ctl.get)
    print(f"the largest control line: {worst}", file=sys.stderr)
    print(f"ctl_line_max_ff = {ctl[worst]:.4f}")
    print(f"sae_ff = {total[name['sae']]:.4f}")


if __name__ == "__main__":
    main()
