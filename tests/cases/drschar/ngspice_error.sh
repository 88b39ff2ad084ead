#!/bin/sh
# fails the way ngspice does on a deck it can't load, but exits 0 as ngspice -b can
echo "Circuit: * $2"
echo "Error: unknown subckt: xdut a b y vdd vss drs_th22_1"
echo "drschar done"
