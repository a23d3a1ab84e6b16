# Current limits with the Metal2 density missing, for the reader's test
[current_limits]
metal1 = { narrow_um = 0.36, narrow_ma = 0.36, ma_per_um = 1.0 }
metal2 = { narrow_um = 0.30, narrow_ma = 0.6 }
cont_ma = 0.3
via1_ma = 0.4
via2_ma = 0.4
