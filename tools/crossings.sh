#!/usr/bin/env bash
# Each block's shortest benches at the six crossings of signoff/tsense_crossings.toml (outside CI).
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
mkdir -p "$out"
log="$out/summary.txt"
: > "$log"

corners="ss_3v6_m40 ff_3v0_150 ss_3v0_150 ff_3v6_m40 ss_passives_bcs ff_passives_wcs"

run() {
  local bench=$1 corner=$2
  signoff sim signoff/tsense_crossings.toml "$bench" --corner "$corner" --out "$out/$corner-$bench" 2>&1 \
    | grep -E "^$bench " | sed "s/^/$corner: /" >> "$log"
}

# two runs at a time, one thread each
for bench in tempco loop wakeup; do
  set -- $corners
  while [ $# -gt 0 ]; do
    run "$bench" "$1" &
    [ $# -gt 1 ] && run "$bench" "$2" &
    wait
    shift $(( $# > 1 ? 2 : 1 ))
  done
done
sort "$log"
