#!/bin/sh
set -eu

cd "$(dirname "$0")/../.."
: "${PDK_ROOT:?PDK_ROOT must point at the folder that holds ihp-sg13g2}"
command -v ngspice > /dev/null || { echo "run_th22.sh: ngspice not found" >&2; exit 1; }

run=build/sizing/th22
rm -rf "$run"
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"

# ngspice loads the kit's transistors only as subcircuit calls (X), and alterparam
# reaches the widths only as parameters, so the bench simulates a copy of the
# schematic with both changes and the schematic itself stays as the layout needs it
awk '
/^[Mm]/ {
    if ($6 == "sg13_lv_nmos") width = " w={wn}"
    else if ($6 == "sg13_lv_pmos") width = " w={wp}"
    else { print "run_th22.sh: unexpected device: " $0 > "/dev/stderr"; failed = 1; next }
    if (sub(/ w=[^ ]+/, width) != 1) { print "run_th22.sh: no width: " $0 > "/dev/stderr"; failed = 1 }
    devices[$6]++
    $0 = "X" $0
}
{ print }
END {
    if (devices["sg13_lv_nmos"] != 6 || devices["sg13_lv_pmos"] != 6) {
        print "run_th22.sh: expected 6 NMOS and 6 PMOS in the schematic" > "/dev/stderr"
        failed = 1
    }
    exit failed
}' cells/drs_th22_1/drs_th22_1.spice > "$run/drs_th22_1_sim.spice"

cd "$run"
if ! PDK=ihp-sg13g2 ngspice -b ../../../benches/sizing/th22.sp > ngspice.log 2>&1; then
    tail -n 20 ngspice.log >&2
    if [ -f th22_sizing.txt ]; then cat th22_sizing.txt >&2; fi
    echo "run_th22.sh: ngspice failed, see $run/ngspice.log" >&2
    exit 1
fi

# a failed command inside .control does not stop ngspice or change its exit status
if grep -i '^ *error' ngspice.log >&2; then
    echo "run_th22.sh: ngspice reported errors, see $run/ngspice.log" >&2
    exit 1
fi
grep -q '^ss	' th22_sizing.txt || { echo "run_th22.sh: no ss result in $run/th22_sizing.txt" >&2; exit 1; }
cat th22_sizing.txt
