# The block's schematic for LVS: the routed netlist (6_final.odb, the same design as 6_final.v)
# written as CDL with the cells' own CDL as masters (openroad -no_init -exit scripts/cdl.tcl).
# Environment: CDL_ODB, CDL_MASTERS (CDL files), CDL_OUT. Fill cells carry no devices and are left out.
read_db $::env(CDL_ODB)
write_cdl -masters $::env(CDL_MASTERS) $::env(CDL_OUT)
