# Diodes go in with a ratio margin before detailed routing, because its detours break the
# antenna rule on nets near the limit, and each repair after routing costs another routing pass.
repair_antennas -ratio_margin 20 -iterations 3
check_placement -verbose
write_guides $::env(RESULTS_DIR)/route.guide
