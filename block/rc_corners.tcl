# Corner-RC pairs of the block: each timing corner is paired with the platform's layer and
# wire RC (platforms/ihp-sg13g2/setRC.tcl) times a scale. The pairs are copies of
# ../spec/skaff.toml [block] corner_rc; crates/skaff/tests/block.rs compares them with the spec.
# ORFS sources this file inside a proc, in place of setRC.tcl (config.mk: LAYER_PARASITICS_FILE),
# hence the global names.
set ::skaff_corner_rc [dict create \
  tt_1p20V_25C  1.00 \
  ss_1p08V_125C 1.10 \
  ff_1p32V_m40C 0.90]

# The corner that a single-corner run (no CORNERS in the config) stands for.
set ::skaff_flow_corner tt_1p20V_25C

# The platform's set_layer_rc / set_wire_rc commands with -resistance and -capacitance
# times scale, and -corner when one is named.
proc skaff_scaled_rc_commands {setrc_file scale corner} {
  set fh [open $setrc_file]
  set text [read $fh]
  close $fh
  set commands {}
  foreach line [split $text "\n"] {
    set line [string trim $line]
    if {![regexp {^(set_layer_rc|set_wire_rc)\s} $line]} {
      continue
    }
    set words [regexp -all -inline {\S+} $line]
    set out {}
    for {set i 0} {$i < [llength $words]} {incr i} {
      set w [lindex $words $i]
      lappend out $w
      if {$w eq "-resistance" || $w eq "-capacitance"} {
        incr i
        lappend out [expr {[lindex $words $i] * $scale}]
      }
    }
    if {$corner ne ""} {
      lappend out -corner $corner
    }
    lappend commands $out
  }
  return $commands
}

proc skaff_apply_corner_rc {setrc_file} {
  global skaff_corner_rc skaff_flow_corner
  if {[info exists ::env(CORNERS)] && $::env(CORNERS) ne ""} {
    foreach corner $::env(CORNERS) {
      if {![dict exists $skaff_corner_rc $corner]} {
        error "rc_corners.tcl: corner $corner has no RC scale"
      }
      foreach cmd [skaff_scaled_rc_commands $setrc_file [dict get $skaff_corner_rc $corner] $corner] {
        {*}$cmd
      }
    }
  } else {
    foreach cmd [skaff_scaled_rc_commands $setrc_file [dict get $skaff_corner_rc $skaff_flow_corner] ""] {
      {*}$cmd
    }
  }
}

if {[info exists ::env(PLATFORM_DIR)]} {
  skaff_apply_corner_rc $::env(PLATFORM_DIR)/setRC.tcl
}
