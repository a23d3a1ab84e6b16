# Liberty index and thresholds

# Load index (pF) and input slew index (ns, 10 % to 90 % of a straight ramp)
LOADS = (0.010, 0.037, 0.136, 0.504, 1.008)
SLEWS = (0.02, 0.05, 0.12, 0.30, 0.75)

# Table entry of the Verilog specify delays
REFERENCE_LOAD = 0.504
REFERENCE_SLEW = 0.12

# Thresholds in percent of the supply
DELAY_PCT = 50
SLEW_LOWER_PCT = 10
SLEW_UPPER_PCT = 90


def ramp_time(slew):
    """Full time of a straight ramp whose 10 % to 90 % time is slew."""
    return slew / ((SLEW_UPPER_PCT - SLEW_LOWER_PCT) / 100)


def points():
    """Every table point as (slew, load)."""
    return [(slew, load) for slew in SLEWS for load in LOADS]
