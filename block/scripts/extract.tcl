# Magic extraction of the block's merged GDS with parasitic capacitance to ground; the kit cells
# come out as transistors (their layout is in the GDS). Coupling capacitance is lumped to ground
# (`extract no coupling`): with the 8,900 coupling capacitors of skaff_shift16 the 0.3 V shift took
# 378 s in ngspice (145 s of it factoring the matrix), without them 205 s (4 s), both at reltol
# 1e-4 (measured 2026-12-18).
# Run in the output folder:
#   SKAFF_GDS=... SKAFF_TOP=... magic -dnull -noconsole -rcfile <kit magicrc> extract.tcl </dev/null
# Writes <top>.spice (hierarchical: one .subckt a cell, the block on top).
gds read $::env(SKAFF_GDS)
load $::env(SKAFF_TOP)
select top cell
extract no coupling
extract all
# `ext2spice lvs` first, or no .subckt wrapper is written (shared/notes/kit-signoff.md).
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $::env(SKAFF_TOP).spice
quit -noprompt
