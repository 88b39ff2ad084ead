#!/bin/sh
# a clean log, but every wrdata table ends in a row cut short
deck=$2
sed -n 's/^echo "drschar leakage \([0-9]*\) .*/drschar leakage \1 1e-10/p' "$deck"
echo "drschar done"
awk '$1 == "wrdata" {
    header = "time"
    row = "0"
    for (i = 3; i <= NF; i++) {
        header = header " " $i
        row = row " 0"
    }
    print header > $2
    print row > $2
    print "1e-12 0 0" > $2
    close($2)
}' "$deck"
