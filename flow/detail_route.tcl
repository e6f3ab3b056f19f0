# Detailed routing settings

# route until no violation is left, stopping after iteration 64 at the latest
set ::env(DETAILED_ROUTE_END_ITERATION) 64
