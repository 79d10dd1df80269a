proc words {name} { return [regexp -all -inline {\S+} $::env($name)] }

set out $::env(BLOCK_OUT)
set buffer $::env(BLOCK_BUFFER)
set allowed [concat [words BLOCK_LOGIC] [list $buffer]]
lassign [words BLOCK_TIES] tie_high high_pin tie_low low_pin

# READ
foreach lef [words BLOCK_LEF] { read_lef $lef }
read_liberty $::env(BLOCK_LIBERTY)
read_verilog $out/yosys.v
link_design alu

# ONE TIE CELL
# hilomap gives one cell for the high constants and one for the low. Where a single cell has both
# outputs, the low net moves to the high cell and the other cell goes.
if {$tie_high eq $tie_low} {
  set block [ord::get_db_block]
  set ties {}
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $tie_high} { lappend ties $inst }
  }
  if {[llength $ties] > 2} { error "[llength $ties] $tie_high cells after synthesis, at most 2 expected" }
  if {[llength $ties] == 2} {
    set keep ""
    set drop ""
    foreach inst $ties {
      if {[[$inst findITerm $high_pin] getNet] ne "NULL"} { set keep $inst } else { set drop $inst }
    }
    if {$keep eq "" || $drop eq ""} { error "the two $tie_high cells do not split into a high one and a low one" }
    set low [$drop findITerm $low_pin]
    set net [$low getNet]
    $low disconnect
    odb::dbInst_destroy $drop
    [$keep findITerm $low_pin] connect $net
  }
}

# FIXED NETS
# The clock, SAVE and NRESTORE are buffered by the place and route flow, SLEEP by its always-on tree,
# and tie nets carry constants, so repair leaves all of them alone.
foreach name [words BLOCK_FIXED] {
  set net [get_nets -quiet $name]
  if {$net eq ""} { error "no net $name to keep from repair" }
  set_dont_touch $net
}
foreach tie [lsort -unique [list $tie_high $tie_low]] {
  foreach cell [get_cells -quiet -filter "ref_name == $tie"] {
    foreach pin [get_pins -quiet -of_objects $cell -filter "direction == output"] {
      set net [get_nets -quiet -of_objects $pin]
      if {$net ne ""} { set_dont_touch $net }
    }
  }
}

# REPAIR
foreach cell [get_lib_cells *] {
  if {[lsearch -exact $allowed [get_name $cell]] < 0} { set_dont_use $cell }
}
set_max_fanout 3 [current_design]
# Unplaced cells would make repair_design skip every net, so it buffers by gain as before placement.
repair_design -pre_placement
report_check_types -max_fanout -violators

write_verilog $out/synth.v
