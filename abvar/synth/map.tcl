# Maps the adder onto one written library with ABC, buffering by the library's own timing.

foreach name {ABVAR_LIBERTY ABVAR_DESIGN ABVAR_TOP ABVAR_CONSTR ABVAR_DELAY ABVAR_MAPPED} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}
set liberty $::env(ABVAR_LIBERTY)

# Yosys keeps merged SCL files of the libraries that abc reads in a cache of its own, which
# would map a rewritten library of the same path by its old tables.
yosys libcache -purge -all
yosys libcache -scl -disable

# port directions of the cells, so that every instance's output drives its net
yosys read_liberty -lib $liberty
yosys read_verilog $::env(ABVAR_DESIGN)
yosys synth -flatten -top $::env(ABVAR_TOP)

yosys abc -liberty $liberty -constr $::env(ABVAR_CONSTR) -D $::env(ABVAR_DELAY)
yosys opt_clean -purge
yosys stat -liberty $liberty
yosys check -assert
yosys write_verilog -noattr -noexpr $::env(ABVAR_MAPPED)
