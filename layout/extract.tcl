# Capacitance-only extraction of a saved cell: RING_OUT is its folder, RING_CELL its name.
set out $env(RING_OUT)
set cell $env(RING_CELL)
addpath $out
addpath $out/cells
load $cell
extract path $out
extract all
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice format ngspice
ext2spice -p $out -o $out/$cell.spice
quit -noprompt
