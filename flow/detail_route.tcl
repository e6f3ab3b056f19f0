# Detailed routing settings

# route until no violation is left, in at most 64 passes
set ::env(DETAILED_ROUTE_END_ITERATION) 64
