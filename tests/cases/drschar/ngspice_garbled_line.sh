#!/bin/sh
# the leakage value carries a letter O in place of a zero
echo "Circuit: * $2"
echo "drschar leakage 0 1.23193E-1O"
echo "drschar done"
