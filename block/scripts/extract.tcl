# Magic extraction of the block's merged GDS with parasitic capacitance; the kit cells come out
# as transistors (their layout is in the GDS). Run in the output folder:
#   SKAFF_GDS=... SKAFF_TOP=... magic -dnull -noconsole -rcfile <kit magicrc> extract.tcl </dev/null
# Writes <top>.spice (hierarchical: one .subckt a cell, the block on top).
gds read $::env(SKAFF_GDS)
load $::env(SKAFF_TOP)
select top cell
extract all
# `ext2spice lvs` first, or no .subckt wrapper is written (shared/notes/kit-signoff.md).
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $::env(SKAFF_TOP).spice
quit -noprompt
