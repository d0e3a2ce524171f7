# POCV path report for one Liberty file, run by abvar.opensta.

foreach name {ABVAR_STA_LIBERTY ABVAR_STA_NETLIST ABVAR_STA_REPORT} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}

# OpenSTA 3.1.0 crashed when the mode was switched after a timing update, so it is set
# before anything is read.
sta::set_pocv_mode normal
puts "pocv_mode [sta::pocv_mode]"
puts "pocv_quantile [sta::pocv_quantile]"

read_liberty $::env(ABVAR_STA_LIBERTY)
read_verilog $::env(ABVAR_STA_NETLIST)
link_design three_stage

# boundary
set_input_transition 0.08 [get_ports in]
set_load 0.35 [get_ports out]

# paths
set report $::env(ABVAR_STA_REPORT)
report_checks -path_delay max -unconstrained -fields {slew cap input_pin} -digits 6 > $report
report_checks -path_delay min -unconstrained -fields {slew cap input_pin} -digits 6 >> $report

# The Delay column of report_checks is only the step in the path's mean ± 3σ arrival,
# so each stage's own mean and sigma are taken from report_dcalc.
foreach analysis {max min} {
  foreach instance {u1 u2 u3} {
    sta::redirect_file_append_begin $report
    puts "dcalc $analysis $instance"
    report_dcalc -from $instance/A -to $instance/Y -$analysis -digits 6
    sta::redirect_file_end
  }
}
