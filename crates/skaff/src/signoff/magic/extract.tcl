# Extract one cell with Magic (IHP SG13G2 tech, loaded by the kit's magicrc).
# Run as: magic -dnull -noconsole -rcfile <kit>/libs.tech/magic/ihp-sg13g2.magicrc run.tcl </dev/null
# The caller sets, before this text:
#   gds  GDS file to read          top  the cell to extract
#   rc   1: resistors and capacitances (extresist), 0: capacitances only
#   out  SPICE file to write, in the current folder
# Problems print a line "SKAFF-ERROR: ..." and quit; success prints "SKAFF-DONE".

gds read $gds
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    puts "SKAFF-ERROR: cell $top is not in $gds"
    quit -noprompt
}
load $top
select top cell
extract all
if {$rc} {
    # extresist works on the .sim view of the cell; labels name the nets
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
}
# 'ext2spice lvs' must come first, or no .subckt wrapper is written
ext2spice lvs
ext2spice cthresh 0
if {$rc} {
    ext2spice extresist on
}
ext2spice -o $out
puts "SKAFF-DONE"
quit -noprompt
