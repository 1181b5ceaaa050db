# UICM level inverse for the test cases

import math

from scipy.optimize import brentq


def level(value):
    # Solve F on a log scale with brentq, independently of the Lambert W inverse in gmid
    def excess(log_level):
        root = math.sqrt(1.0 + math.exp(log_level))
        return root - 2.0 + math.log(math.exp(log_level) / (root + 1.0)) - value

    return math.exp(brentq(excess, -120.0, 30.0, xtol=1e-14, rtol=1e-15))
