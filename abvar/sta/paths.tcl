# Arrivals of the adder's sensitised paths with one library, plain or with an SDF read back.

foreach name {ABVAR_STA_LIBERTY ABVAR_STA_NETLIST ABVAR_STA_SETTINGS ABVAR_STA_REPORT} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}
source $::env(ABVAR_STA_SETTINGS)

read_liberty $::env(ABVAR_STA_LIBERTY)
set_cmd_units -time ns -capacitance pF
read_verilog $::env(ABVAR_STA_NETLIST)
link_design $module
if {$sdf_in ne ""} {
  read_sdf $sdf_in
}

# boundary, the same at every corner
set_input_transition $slew_ns [all_inputs]
set_load $load_pf [all_outputs]

sta::redirect_file_begin $::env(ABVAR_STA_REPORT)
foreach path $paths {
  lassign $path label launch start pins end
  set through {}
  foreach pin $pins {
    lappend through -through [get_pins $pin]
  }
  foreach analysis {max min} {
    puts "path $label $analysis"
    report_checks -path_delay $analysis -unconstrained -${launch}_from [get_ports $start] {*}$through \
      -to [get_ports $end] -fields {slew cap input_pins} -digits 6
  }
}
sta::redirect_file_end

if {$sdf_out ne ""} {
  write_sdf -digits $sdf_digits -no_timestamp $sdf_out
}
