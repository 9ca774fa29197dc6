#!/usr/bin/env bash
# Runs a block bench deck in its own folder at the typical corner.
set -euo pipefail
deck=$(realpath "$1")
run=$2
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"

mkdir -p "$run"
cd "$run"
printf 'set num_threads=1\nosdi %s\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > .spiceinit
cells=$( (grep -h '^\* kit cells:' "$root"/circuits/*.sp || true) | cut -d: -f2 | tr ' ' '\n' | sort -u | tr '\n' ' ')
python3 "$root/tools/kitcells.py" -o kitcells.sp INVx1_ASAP7_75t_R $cells
# the deck names the kit as $PDK_ROOT and the blocks relative to benches/
sed -e "s#\$PDK_ROOT#$PDK_ROOT#g" -e "s#\.\./circuits/#$root/circuits/#g" "$deck" > deck.sp
ngspice -b deck.sp 2>&1 | tee run.log
if grep -qiE '(^|[^a-z])error|aborted|timestep too small' run.log; then
  echo "run_deck: ngspice reported an error in $deck" >&2
  exit 1
fi
