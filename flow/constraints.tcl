# Constraint check of the synthesised byte

define_corners slow fast
foreach library $::env(ZSS_SLOW_LIBS) {
  read_liberty -corner slow $library
}
foreach library $::env(ZSS_FAST_LIBS) {
  read_liberty -corner fast $library
}
read_db $::env(ZSS_ODB)
read_sdc $::env(ZSS_SDC)

# List what the constraints leave untimed
puts "zss_check_begin"
check_setup -verbose -no_input_delay -unconstrained_endpoints -no_clock -multiple_clock -loops \
  -generated_clocks
puts "zss_check_end"
