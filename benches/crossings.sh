#!/usr/bin/env bash
set -u
# Each block's shortest bench at the crossings of process, supply and temperature that the
# specification's ranges allow beyond the five sign-off corners; run by hand (make crossings), not in
# CI. Each run's printout is kept in build/crossings/BENCH-CROSSING.log; the summary is the row lines.
cd "$(dirname "$0")/.."
out=build/crossings
mkdir -p "$out"
crossings=(
  "ff 1.62 85"
  "ff 1.98 -40"
  "ss 1.98 -40"
  "sf 1.98 85"
  "fs 1.98 -40"
)
benches=(
  "signoff/cavsel.toml rowdec"
  "signoff/cavsel.toml sa_delay"
  "signoff/cavsel.toml write_margin"
  "signoff/cavsel.toml cell_margin"
  "signoff/cavsel.toml leak_um"
  "signoff/cavsel_colslice.toml colslice_read"
)
jobs=()
for b in "${benches[@]}"; do
  for c in "${crossings[@]}"; do
    set -- $c
    jobs+=("$b $1 $2 $3")
  done
done
run() {
  cfg=$1 bench=$2 corner=$3 vdd=$4 temp=$5
  tag="$bench-$corner-${vdd}V-${temp}C"
  signoff sim "$cfg" "$bench" --corner "$corner" --at vdd="$vdd" --at temp="$temp" \
    --out "build/crossings/$tag" > "build/crossings/$tag.log" 2>&1
  echo "$tag: exit $?"
}
export -f run
printf '%s\n' "${jobs[@]}" | xargs -P "${CROSSINGS_JOBS:-3}" -L 1 bash -c 'run "$@"' _
grep -h "^row \|^[a-z_]* [a-z]* temp" "$out"/*.log
