# Constraint check of the synthesised byte

source [file join [file dirname [info script]] load.tcl]

# List what the constraints leave untimed
puts "zss_check_begin"
check_setup -verbose -no_input_delay -unconstrained_endpoints -no_clock -multiple_clock -loops \
  -generated_clocks
puts "zss_check_end"
