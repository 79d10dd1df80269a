proc words {name} { return [regexp -all -inline {\S+} $::env($name)] }

# Every cell that the Liberty defines, so that all but the allowed ones can be set dont_use
proc liberty_cells {path} {
  set file [open $path]
  set text [read $file]
  close $file
  set names {}
  foreach {whole name} [regexp -all -inline {\n\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $text] {
    lappend names $name
  }
  if {[llength $names] == 0} { error "no cells read from $path" }
  return $names
}

proc dont_use_except {path allowed} {
  set options {}
  foreach name [liberty_cells $path] {
    if {[lsearch -exact $allowed $name] < 0} { lappend options -dont_use $name }
  }
  return $options
}

set liberty $::env(BLOCK_LIBERTY)
set out $::env(BLOCK_OUT)
set logic [words BLOCK_LOGIC]
set flop $::env(BLOCK_FLOP)
set buffer $::env(BLOCK_BUFFER)
lassign [words BLOCK_TIES] tie_high high_pin tie_low low_pin

# READ
# The Liberty's cells are black boxes, rdff_1 among them. The kit's runs read a plain register of that
# name from BLOCK_MODELS instead, since the kit has no rdff_1.
yosys read_liberty -lib $liberty
foreach model [words BLOCK_MODELS] { yosys read_verilog -sv $model }
yosys read_verilog -sv block/rtl/alu.v
yosys hierarchy -check -top alu

# GENERIC
yosys synth -top alu -flatten
yosys splitnets
yosys rename -wire t:*DFF*

# MAPPING
yosys dfflibmap -liberty $liberty {*}[dont_use_except $liberty [list $flop]]
# ABC stops with status B on a library without a buffer, so it is offered the repair's buffer too
yosys abc -liberty $liberty {*}[dont_use_except $liberty [concat $logic [list $buffer]]]
yosys hilomap -singleton -hicell $tie_high $high_pin -locell $tie_low $low_pin
yosys opt_clean -purge

# NETLIST
yosys stat -liberty $liberty
yosys check -assert
yosys write_verilog -noattr -noexpr -nohex -nodec $out/yosys.v
