# Current limits with a zero per-cut figure, for the reader's test
[current_limits]
metal1 = { narrow_um = 0.36, narrow_ma = 0.36, ma_per_um = 1.0 }
metal2 = { narrow_um = 0.30, narrow_ma = 0.6, ma_per_um = 2.0 }
cont_ma = 0.3
via1_ma = 0.0
via2_ma = 0.4
