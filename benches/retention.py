#!/usr/bin/env python3
"""The retention bench at a cold corner: the macro held in retention from its settled level.

Run by signoff as a command bench (cell = the blocks it simulates): it starts in the project's root,
includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its decks, works in $SIGNOFF_DIR, and exits
non-zero when a simulation or a measurement fails. Two runs, because the co-simulated controller
takes one analysis a run:
  benches/ret/level.sp  the settled level of the array ground, a DC solution found by continuation
                        of a replica of the blocks that set it (retention switch, clamp, 256 cells)
  benches/ret/hold.sp   the whole macro and controller, the array ground started at that level
The array ground reaches the level at the array's leakage rate, minutes when cold (DR-28); at the hot
corners the entry itself is simulated by the deck bench ret_entry. Prints ret_level_mv and the
figures of benches/ret_post.py retention.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import ret_post  # noqa: E402
from meas import MeasureError  # noqa: E402

# signoff's own start-up lines for sky130 (one thread a run)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def ngspice(deck: Path, run: Path, vdd: float, params: dict[str, float]) -> str:
    """Run a deck of benches/ret with the corner's header and netlist; its log, or exit on failure."""
    title, body = deck.read_text().replace("$ROOT", str(ROOT)).split("\n", 1)
    for name, value in params.items():
        body, n = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value:.6g}", body, flags=re.M)
        if n != 1:
            sys.exit(f"retention: {deck.name} has no line '.param {name}=...'")
    src = run / f"{deck.stem}.run.sp"
    src.write_text(f"{title}\n.include header.spice\n.include cells.spice\n.param vdd={vdd}\n{body}")
    r = subprocess.run(["ngspice", "-b", src.name], cwd=run, capture_output=True, text=True)
    log = r.stdout + r.stderr
    (run / f"{deck.stem}.log").write_text(log)
    if r.returncode != 0 or re.search(r"^\s*(Error|ERROR)|simulation\(s\) aborted|Timestep too small",
                                       log, re.M):
        tail = "\n".join(log.splitlines()[-15:])
        sys.exit(f"retention: {deck.name} failed (exit {r.returncode}):\n{tail}")
    return log


def main() -> None:
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/retention")
    run.mkdir(parents=True, exist_ok=True)
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as e:
        sys.exit(f"retention: {e.args[0]} is not set: run this bench through signoff")
    for src, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if src.resolve() != (run / name).resolve():
            shutil.copy(src, run / name)
    (run / ".spiceinit").write_text(SPICEINIT)
    os.environ["SPICE_USERINIT_DIR"] = str(run)
    if not (ROOT / "build/rtl/cavsel_host.vvp").exists():
        sys.exit("retention: build/rtl/cavsel_host.vvp is missing: make rtl")

    log = ngspice(ROOT / "benches/ret/level.sp", run, vdd, {})
    m = re.search(r"^ret_level_v\s*=\s*(\S+)", log, re.M)
    if m is None:
        sys.exit("retention: level.sp printed no ret_level_v")
    level = float(m.group(1))
    ngspice(ROOT / "benches/ret/hold.sp", run, vdd, {"vlev": level})
    print(f"ret_level_mv = {level * 1e3:.2f}")
    os.environ["SIGNOFF_DIR"] = str(run)
    try:
        ret_post.main("retention")
    except MeasureError as e:
        sys.exit(f"retention: measure failed: {e}")


if __name__ == "__main__":
    main()
