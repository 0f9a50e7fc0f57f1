# Timing repair on global routes

# Repair on global-route parasitics here, ahead of the stock stage's pin access, instead of after it.
# Nothing then moves between the pin access and the detailed router, which reuses it.
set_propagated_clock [all_clocks]
set_dont_use $::env(DONT_USE_CELLS)
set_placement_padding -global -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)

# Route and fix slews and loads
log_cmd global_route {*}$::env(GLOBAL_ROUTE_ARGS)
log_cmd estimate_parasitics -global_routing
repair_design_helper

# Legalise and reroute what moved
log_cmd global_route -start_incremental
log_cmd detailed_placement
log_cmd global_route -end_incremental

# Repair setup and hold, then legalise
log_cmd estimate_parasitics -global_routing
repair_timing_helper
log_cmd detailed_placement
