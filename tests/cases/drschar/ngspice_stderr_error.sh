#!/bin/sh
# a clean end on stdout, and on stderr the error that ngspice writes there
echo "Circuit: * $2"
echo "Error: unknown subckt: xdut a b y vdd vss drs_th22_1" >&2
echo "drschar done"
