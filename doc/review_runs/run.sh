#!/bin/sh
# Runs every review deck with one ngspice thread and prints its figures.
set -e
here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:?PDK_ROOT must point at the installed sky130A kit}"
export OMP_NUM_THREADS=1

# ngspice leaves a BSIM4 check file in its working folder, so it runs in a scratch one
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

for deck in select_leak_ss select_leak_ff select_leak_tt restoring_trip_ss restoring_trip_ff sampling_ktc well_dummy_vdd; do
    echo "== $deck.sp"
    if ! (cd "$scratch" && ngspice -b "$here/$deck.sp" > "$scratch/log" 2>&1); then
        cat "$scratch/log"
        echo "ngspice failed on $deck.sp" >&2
        exit 1
    fi
    grep -E '^[0-9]+[[:space:]]|^Index|= |^photocurrent|^sink|^C_5' "$scratch/log" \
        | grep -v -e 'analysis at' -e '^Warning'
done

echo "== gray_planes.py"
python3 "$here/gray_planes.py"
