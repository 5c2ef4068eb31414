# ----------------------------------------------------------------------------
# seqcells.tcl  Magic extraction of kit cells for ngspice
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile sky130A.magicrc flow/seqcells.tcl, run in
# the work folder, with SEQCELLS_CELLS ("NAME ...") and PDK_ROOT in the
# environment. flow/seqcells.py runs it and checks what it writes.

proc seqcells_extract {} {
  foreach name {SEQCELLS_CELLS PDK_ROOT} {
    if {![info exists ::env($name)]} {
      error "$name is not set"
    }
  }
  set views $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
  set work  [pwd]

  # Extraction settings
  # The .ext files go to the work folder, because Magic would otherwise
  # write them beside the kit's layouts.
  extract path $work
  extract do local
  extract do capacitance
  extract do coupling
  extract do adjust
  extract no resistance
  extract no length

  ext2spice format ngspice
  ext2spice scale off
  ext2spice cthresh 0
  ext2spice extresist off
  ext2spice subcircuit on
  ext2spice subcircuit top on
  ext2spice hierarchy off

  # Cells
  foreach cell $::env(SEQCELLS_CELLS) {
    set view $views/$cell.mag
    if {![file isfile $view]} {
      error "$view is missing"
    }
    load $view -dereference
    extract all
    ext2spice -p $work -o $work/$cell.spice $cell
    if {![file isfile $work/$cell.spice]} {
      error "ext2spice wrote no $cell.spice"
    }
    puts stdout "seqcells: extracted $cell"
  }
}

# Magic exits with status 0 after a script error, so every failure is
# caught and written to the log, where the driver reads the last seqcells
# line.
if {[catch seqcells_extract message]} {
  puts stdout "seqcells: error: $message"
} else {
  puts stdout "seqcells: done"
}
quit -noprompt
