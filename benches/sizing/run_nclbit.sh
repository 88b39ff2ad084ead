#!/bin/sh
set -eu

cd "$(dirname "$0")/../.."
: "${PDK_ROOT:?PDK_ROOT must point at the folder that holds ihp-sg13g2}"
command -v ngspice > /dev/null || { echo "run_nclbit.sh: ngspice not found" >&2; exit 1; }

run=build/sizing/nclbit
rm -rf "$run"
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"

# ngspice loads the kit's transistors only as subcircuit calls (X), and alterparam
# reaches the widths only as parameters, so the bench simulates copies of the
# schematics with both changes and the schematics stay as the layout needs them.
# The load TH22 keeps the widths of its own schematic.
convert() {
    awk -v sized="$2" -v nmos="$3" -v pmos="$4" -v source="$1" '
    /^[Mm]/ {
        if ($6 == "sg13_lv_nmos") width = " w={wn}"
        else if ($6 == "sg13_lv_pmos") width = " w={wp}"
        else { print "run_nclbit.sh: unexpected device: " $0 > "/dev/stderr"; failed = 1; next }
        if (sized && sub(/ w=[^ ]+/, width) != 1) { print "run_nclbit.sh: no width: " $0 > "/dev/stderr"; failed = 1 }
        devices[$6]++
        $0 = "X" $0
    }
    { print }
    END {
        if (devices["sg13_lv_nmos"] != nmos || devices["sg13_lv_pmos"] != pmos) {
            print "run_nclbit.sh: expected " nmos " NMOS and " pmos " PMOS in " source > "/dev/stderr"
            failed = 1
        }
        exit failed
    }' "$1"
}
convert cells/drs_nclbit_1/drs_nclbit_1.spice 1 16 18 > "$run/drs_nclbit_1_sim.spice"
convert cells/drs_th22_1/drs_th22_1.spice 0 6 6 > "$run/drs_th22_1_sim.spice"

cd "$run"
if ! PDK=ihp-sg13g2 ngspice -b ../../../benches/sizing/nclbit.sp > ngspice.log 2>&1; then
    tail -n 20 ngspice.log >&2
    if [ -f nclbit_sizing.txt ]; then cat nclbit_sizing.txt >&2; fi
    echo "run_nclbit.sh: ngspice failed, see $run/ngspice.log" >&2
    exit 1
fi

# A failed command inside .control does not stop ngspice or change its exit status.
# A missing vector only draws a warning and reads as false in an if, so that fails too.
if grep -i -e '^ *error' -e 'not available' -e 'no such file' ngspice.log >&2; then
    echo "run_nclbit.sh: ngspice reported errors, see $run/ngspice.log" >&2
    exit 1
fi

# seven figures for every corner and rail
for corner in "tt	1.20	25" "ss	1.08	125"; do
    for rail in 0 1; do
        grep -E -q "^$corner	$rail(	[0-9]+(\.[0-9]+)?){7}\$" nclbit_sizing.txt ||
            { echo "run_nclbit.sh: no complete result for ${corner%%	*} rail $rail in $run/nclbit_sizing.txt" >&2; exit 1; }
    done
done
cat nclbit_sizing.txt
