#!/bin/sh
# Review decks

set -eu

: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"
root=$(cd "$(dirname "$0")/../.." && pwd)
run_folder="$root/build/review"

# Prepare the run folder
mkdir -p "$run_folder"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run_folder/"
cd "$run_folder"
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1

# Run each deck and print its figures
for deck in powerdown_junction window_input bsinv_energy bsinv_delay_tt bsinv_delay_ss; do
    echo "running $deck, log in build/review/$deck.log"
    ngspice -b "$root/study/review/$deck.sp" >"$deck.log" 2>&1

    # Refuse figures from a failed or fallback operating point, which ngspice reports without failing
    PYTHONPATH="$root" /usr/bin/python3 -m charz.spice "$deck.log"

    if ! grep "^$deck:" "$deck.log"; then
        echo "$deck: no figures in $deck.log" >&2
        exit 1
    fi
done

echo "review decks done"
