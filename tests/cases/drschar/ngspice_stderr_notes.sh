#!/bin/sh
# ngspice itself, with a note written to stderr in the middle of every result line, as its own notes can fall
out=$(mktemp) || exit 1
ngspice "$@" > "$out"
status=$?
awk '/^drschar / && NF > 2 {
    last = $NF
    sub(/ [^ ]*$/, "")
    printf "%s", $0
    fflush()
    print "Note: vki: dc value used for op instead of transient time=0 value." > "/dev/stderr"
    fflush("/dev/stderr")
    print " " last
    fflush()
    next
}
{
    print
    fflush()
}' "$out"
rm -f "$out"
exit $status
