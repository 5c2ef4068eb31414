# ----------------------------------------------------------------------------
# seqmap.tcl  sequencer mapped to kit cells for ngspice
# ----------------------------------------------------------------------------
# yosys -c flow/seqmap.tcl, with SEQ_ROOT, SEQMAP_OUT and SEQMAP_PARAMS
# ("NAME=VALUE ...", empty for the defaults) in the environment.

yosys -import

foreach name {SEQ_ROOT SEQMAP_OUT SEQMAP_PARAMS PDK_ROOT FLOW_HOME} {
  if {![info exists ::env($name)]} {
    error "seqmap: $name is not set"
  }
}
set root     $::env(SEQ_ROOT)
set out      $::env(SEQMAP_OUT)
set kit      $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty  $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set cells    $kit/spice/sky130_fd_sc_hd.spice
set platform $::env(FLOW_HOME)/platforms/sky130hd
foreach path [list $liberty $cells $platform/cells_adders_hd.v $::env(FLOW_HOME)/scripts/abc_speed.script] {
  if {![file isfile $path]} {
    error "seqmap: $path is missing"
  }
}

# ----------------------------------------------------------------------------
# Settings shared with the OpenROAD flow
# ----------------------------------------------------------------------------
# The dont_use list, tie cell, buffer and ABC constraints are those of the
# flow's sky130hd platform. The flow hands ABC the SDC's clk_period as a
# figure in ps (1000, so 1 ns), and the same figure is used here so that both
# netlists come from one mapping.

set dont_use {}
set platform_config [read [open $platform/config.mk]]
regexp {DONT_USE_CELLS \+= \\\n((?:[^\n]*\\\n)*[^\n]*)} $platform_config -> dont_use_text
foreach cell [regsub -all {\\} $dont_use_text " "] {
  lappend dont_use -dont_use $cell
}
if {![llength $dont_use]} {
  error "seqmap: no dont_use list in $platform/config.mk"
}

set sdc [read [open $root/flow/alt3lvl_seq.sdc]]
if {![regexp -line {^set\s+clk_period\s+(\S+)} $sdc -> clock_period]} {
  error "seqmap: no clk_period in flow/alt3lvl_seq.sdc"
}

set work [file dirname $out]
set stem [file rootname [file tail $out]]
file mkdir $work
set constraints $work/${stem}_abc.constr
set handle [open $constraints w]
puts $handle "set_driving_cell sky130_fd_sc_hd__buf_1"
puts $handle "set_load 5"
close $handle

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

set parameters {}
foreach pair $::env(SEQMAP_PARAMS) {
  if {![regexp {^[A-Z_]+=[0-9]+$} $pair]} {
    error "seqmap: unreadable parameter '$pair' in SEQMAP_PARAMS"
  }
  lappend parameters -G $pair
}

read_slang -D SYNTHESIS --compat=vcs --ignore-assertions --top alt3lvl_seq {*}$parameters $root/rtl/alt3lvl_seq.sv
setattr -unset init
hierarchy -check -top alt3lvl_seq
synth -flatten -top alt3lvl_seq
renames -wire
opt -purge

extract_fa
techmap -map $platform/cells_adders_hd.v
techmap
opt -fast -purge

dfflibmap -liberty $liberty {*}$dont_use
opt
setundef -zero
abc -script $::env(FLOW_HOME)/scripts/abc_speed.script -liberty $liberty {*}$dont_use -constr $constraints -D $clock_period
splitnets
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_4 A X

read_liberty -lib $liberty
check -assert -mapped
tee -o $work/${stem}_stat.txt stat -liberty $liberty

# ----------------------------------------------------------------------------
# Supplies and pin order
# ----------------------------------------------------------------------------
# write_spice lists a cell's pins in the order of its module, so each kit
# cell is declared again with the pins of its .subckt line, supplies
# included. Every cell's wells go to its own rail.

set pins {}
set handle [open $cells]
while {[gets $handle line] >= 0} {
  if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
    dict set pins $name [string trim $ports]
  }
}
close $handle

set used {}
set counted 0
foreach name [dict keys $pins] {
  set count [lindex [tee -q -s result.string select -count alt3lvl_seq/t:$name] 0]
  if {$count > 0} {
    lappend used $name
    incr counted $count
  }
}
if {$counted != [lindex [tee -q -s result.string select -count alt3lvl_seq/c:*] 0]} {
  error "seqmap: some cells of the mapping have no .subckt in $cells"
}

set stubs $work/${stem}_pins.v
set handle [open $stubs w]
foreach name $used {
  set ports [dict get $pins $name]
  puts $handle "(* blackbox *) module $name ([join $ports {, }]);"
  foreach port $ports {
    puts $handle "  inout $port;"
  }
  puts $handle "endmodule"
}
close $handle
read_verilog -lib -overwrite $stubs

yosys cd alt3lvl_seq
yosys rename -enumerate -pattern cell_% t:sky130_fd_sc_hd__*
add -input VPWR 1
add -input VGND 1
foreach cell [tee -q -s result.string select -list t:sky130_fd_sc_hd__*] {
  set cell [lindex [split $cell /] end]
  connect -port $cell VPWR VPWR
  connect -port $cell VPB  VPWR
  connect -port $cell VGND VGND
  connect -port $cell VNB  VGND
}
yosys cd ..

setattr -mod -unset top alt3lvl_seq
write_spice -big_endian -neg VGND -pos VPWR $out
