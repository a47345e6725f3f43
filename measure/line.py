# ------------------------------------------------------------------------------
# line.py: VREF change over the supply sweep
# ------------------------------------------------------------------------------

import numpy as np


def line_mv(vref):
    return float((np.max(vref) - np.min(vref)) * 1e3)
