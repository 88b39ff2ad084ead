#!/bin/sh
# ngspice itself, with its end marker taken out of the log as a run that stopped inside the control block would leave it
out=$(mktemp) || exit 1
ngspice "$@" > "$out"
status=$?
grep -v '^drschar done$' "$out"
rm -f "$out"
exit $status
