# ==========================================================================
# timing.py  Frame timing of the filter
# ==========================================================================

CYCLE       = 3.125e-9
HALF        = CYCLE / 2
HIGH_CYCLES = 16
LOW_CYCLES  = 128
CODES       = tuple(range(2, 16))
RANGES      = {"high": HIGH_CYCLES, "low": LOW_CYCLES}
