#!/usr/bin/env bash
# The access controller (rtl/cavsel_ctrl.sv) through the stock OpenROAD flow on sky130hd, judged.
# A signoff command bench: starts in the project's root, works in $SIGNOFF_DIR (build/flow when
# unset), and prints on stdout only lines 'name = number':
#   violations        detailed-routing DRC errors (5_route_drc.rpt and the router's metric, the
#                     larger), antenna violations left after the router's repair (its metric), the
#                     final electrical violations (max slew, max capacitance, max fanout: finish
#                     metrics) and the KLayout DRC of the final GDS with the platform's deck (6_drc.lyrdb)
#   slack_slow_ns     worst of setup (with recovery) and hold (with removal), one corner loaded:
#   slack_fast_ns     ss_n40C_1v60 and ff_n40C_1v95, on 6_final.odb with the flow's SPEF, derated 5%
#   derate_pct        the derate as the timer applied it, read back from cell and net delays
#   dr2_short_pulses  DR-2: pulses shorter than half a cycle on the macro inputs (RET among them), and
#   dr2_pulses        all pulses seen, in Icarus on the routed netlist with its SDF at both corners
#   dr2_nonflop_drivers  macro inputs whose driver, through buffers and inverters, is not a flop
# Everything else goes to stderr or to files in $SIGNOFF_DIR (dr2_drivers.txt: the driver list).
# Exits non-zero when a step fails, a tool, file, report or figure is missing, or a log can't be read.
set -euo pipefail

# The macro model the DR-2 test drives, with its built-in typical figures (no +params).
MODEL=rtl/cavsel_model.sv

die() { echo "flow/run.sh: $*" >&2; exit 1; }

[[ -f rtl/cavsel_ctrl.sv && -f flow/config.mk ]] || die "start in the project's root"
root=$(pwd)
: "${FLOW_HOME:?FLOW_HOME names the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT names the folder that holds sky130A}"
for tool in make openroad yosys klayout iverilog vvp python3 timeout; do
    command -v "$tool" >/dev/null || die "$tool not found"
done
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
vlog=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for f in "$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib" "$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
         "$vlog/primitives.v" "$vlog/sky130_fd_sc_hd.v" "$MODEL" /opt/signoff/sdc.tcl; do
    [[ -s $f ]] || die "missing $f"
done

run=${SIGNOFF_DIR:-build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
work=$run/orfs
rm -rf "$work" "$run"/sta_* "$run"/dr2_*
mkdir -p "$work"
res=$work/results/sky130hd/cavsel_ctrl/base
logs=$work/logs/sky130hd/cavsel_ctrl/base
reps=$work/reports/sky130hd/cavsel_ctrl/base

# ---- 1. the stock flow, one thread, to 6_final.odb and 6_final.gds; then its KLayout DRC ----------
orfs() {
    (cd "$work" && timeout 1200 make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=1 "$@") >> "$run/flow.log" 2>&1 \
        || { tail -30 "$run/flow.log" >&2; die "the flow failed (make $*; log: $run/flow.log)"; }
}
: > "$run/flow.log"
orfs
orfs drc
for f in 6_final.odb 6_final.gds 6_final.v 6_final.spef; do
    [[ -s $res/$f ]] || die "the flow wrote no $f"
done

# ---- 2. violations: routing DRC, antennas, electrical rules, KLayout DRC --------------------------
violations=$(python3 - "$logs" "$reps" <<'PY'
import json, re, sys, xml.etree.ElementTree as ET
logs, reps = sys.argv[1:]
def metric(stage, key):
    with open(f"{logs}/{stage}.json") as f:
        m = json.load(f)
    if key not in m or not isinstance(m[key], (int, float)) or m[key] < 0:
        sys.exit(f"flow/run.sh: no {key} in {stage}.json")
    return int(m[key])
with open(f"{reps}/5_route_drc.rpt") as f:
    rpt = sum(1 for line in f if re.match(r"\s*violation type:", line))
count = {
    "route_drc": max(rpt, metric("5_2_route", "detailedroute__route__drc_errors")),
    "antenna_nets": metric("5_2_route", "detailedroute__antenna__violating__nets"),
    "max_slew": metric("6_report", "finish__timing__drv__max_slew"),
    "max_cap": metric("6_report", "finish__timing__drv__max_cap"),
    "max_fanout": metric("6_report", "finish__timing__drv__max_fanout"),
    "klayout_drc": len(ET.parse(f"{reps}/6_drc.lyrdb").getroot().findall("./items/item")),
}
print(" ".join(f"{k}={v}" for k, v in count.items()), file=sys.stderr)
print(sum(count.values()))
PY
) || die "a violation report is missing or unreadable"

# ---- 3. timing at each corner, one Liberty loaded; SDF for DR-2; the macro inputs' drivers ---------
sta() {   # corner liberty [drivers file]
    CAVSEL_RESULTS=$res CAVSEL_LIB=$2 CAVSEL_SDC=$root/flow/constraint.sdc \
    CAVSEL_OUT=$run/sta_$1.txt CAVSEL_SDF=$run/sta_$1.sdf CAVSEL_DRIVERS=${3:-} \
        timeout 600 openroad -no_init -exit "$root/flow/sta.tcl" > "$run/sta_$1.log" 2>&1 \
        || { tail -20 "$run/sta_$1.log" >&2; die "timing at $1 failed"; }
}
sta slow "$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib" "$run/dr2_drivers.txt"
sta fast "$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"
cat "$run/dr2_drivers.txt" >&2

# figures from a file of 'name = value' lines; a missing one stops the run
get() {
    python3 - "$@" <<'PY'
import re, sys
path, names = sys.argv[1], sys.argv[2:]
vals = {}
for line in open(path):
    m = re.fullmatch(r"(?:dr2 )?(\w+) = (-?[0-9.]+(?:e-?[0-9]+)?)\s*", line)
    if m: vals[m[1]] = m[2]
missing = [n for n in names if n not in vals]
if missing: sys.exit(f"flow/run.sh: {path} has no {' '.join(missing)}")
print(" ".join(vals[n] for n in names))
PY
}
derate=""
for c in slow fast; do
    read -r lines setup hold cl ce nl ne < <(get "$run/sta_$c.txt" check_setup_lines setup_ns hold_ns \
        derate_cell_late_pct derate_cell_early_pct derate_net_late_pct derate_net_early_pct) \
        || die "timing at $c: figures missing"
    [[ $lines == 0 ]] || { cat "$run/sta_$c.check_setup.txt" >&2; die "check_setup at $c is not clean"; }
    # the cell delay reads to 0.001%; the net, a few picoseconds, to some 0.02%
    pct=$(python3 -c 'import sys; v=[float(x) for x in sys.argv[1:]]; print(f"{round(v[0], 2):g}" if max(v)-min(v) < 0.05 else "")' \
          "$cl" "$ce" "$nl" "$ne")
    [[ -n $pct ]] || die "derates at $c differ: cell $cl/$ce %, net $nl/$ne % (late/early)"
    [[ -z $derate || $derate == "$pct" ]] || die "derate $pct % at $c against $derate %"
    derate=$pct
    declare "slack_$c=$(python3 -c 'import sys; print(min(float(sys.argv[1]), float(sys.argv[2])))' "$setup" "$hold")"
    echo "timing at $c: setup $setup ns, hold $hold ns, derate $pct %" >&2
done
read -r nonflop < <(get "$run/sta_slow.txt" nonflop_drivers) || die "no driver count"

# ---- 4. DR-2: the routed netlist with its SDF drives the macro model in Icarus ----------------------
# Icarus annotates IOPATH and INTERCONNECT delays (-gspecify -ginterconnect) on the kit's timing models
# (not FUNCTIONAL, no power pins); it has no timing checks, which the STA above covers.
iverilog -g2012 -gspecify -ginterconnect -s dr2_tb -o "$run/dr2.vvp" "$vlog/primitives.v" "$vlog/sky130_fd_sc_hd.v" \
    "$res/6_final.v" "$MODEL" flow/dr2_tb.sv > "$run/dr2_compile.log" 2>&1 \
    || { grep -v "Timing checks are not supported\|Choosing typ expression" "$run/dr2_compile.log" | tail -20 >&2
         die "the DR-2 bench does not compile"; }
short=0; pulses=0
for c in slow fast; do
    log=$run/dr2_$c.log
    timeout 300 vvp -n "$run/dr2.vvp" +sdf="$run/sta_$c.sdf" +seed=20261 +accesses=200 > "$log" 2>&1 \
        || { tail -20 "$log" >&2; die "DR-2 at $c failed"; }
    if grep -v "TIMINGCHECK not supported" "$log" | grep -q "SDF\|dr2 error"; then
        grep -v "TIMINGCHECK not supported" "$log" | grep "SDF\|dr2 error" | head >&2
        die "DR-2 at $c: SDF not applied in full, or the bench failed"
    fi
    read -r acc rerr unk merr s p lag rets < <(get "$log" accesses read_errors unknown model_errors \
        short_pulses pulses edge_to_input_min_ns retentions) || die "DR-2 at $c: figures missing"
    grep "dr2 short pulse\|dr2 unknown level\|dr2 read error\|ERROR" "$log" | head -20 >&2 || true
    echo "DR-2 at $c: $acc accesses, $rets retentions, $rerr read errors, $merr pin-check errors, $p pulses, $s short, $unk unknown, edge to macro input >= $lag ns" >&2
    (( acc >= 64 )) || die "DR-2 at $c: only $acc accesses"
    (( rets >= 4 )) || die "DR-2 at $c: only $rets retentions: RET's pulses are not measured"
    (( rerr == 0 )) || die "DR-2 at $c: $rerr read errors: the gate-level controller does not work"
    (( unk == 0 )) || die "DR-2 at $c: $unk pulses at an unknown level"
    (( merr == 0 )) || die "DR-2 at $c: the macro model's pin checks failed $merr times"
    (( p >= 100 )) || die "DR-2 at $c: only $p pulses seen"
    python3 -c 'import sys; sys.exit(float(sys.argv[1]) < 0.1)' "$lag" \
        || die "DR-2 at $c: $lag ns from clock edge to macro input: the SDF's delays did not act"
    short=$((short + s)); pulses=$((pulses + p))
done

echo "violations = $violations"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
echo "derate_pct = $derate"
echo "dr2_short_pulses = $short"
echo "dr2_pulses = $pulses"
echo "dr2_nonflop_drivers = $nonflop"
