# Supply figures with a current that is no number
[supply]
mean_current_a = "half a milliamp"
peak_current_a = 20.2e-3
slices_between_feeds = 4
fed_at_both_ends = true
metal3_resistance_rise = 0.343
rail_drop_v = 0.144
via_drop_v = 0.036
