"""A synthetic part for the tests of the production routine."""
import math

from botrms.law import (G_CURV, ICPT_MID, K_IC, S_NOM, SLOPE_OFFSET, SLOPE_POWER_ON, U_LINE,
                        slope_gain, vrms)


class SyntheticPart:
    """A part that follows the fitted law exactly, with a root stage that clips at a floor and,
    optionally, an output that clips at a ceiling.

        S(n)  = s32 * sqrt((21 + n) / 53)
        delta = k_ic * 53 / s32^2                      (b per intercept code, the part's own)
        out   = sqrt(max(floor, S(n)^2 (Vrms^2 (1 - g Vrms^2) + b + (ic - 512) delta)))

    b_u is the ms offset in u; k_ic the part's own out^2 per code per (21 + n); floor (V^2) is
    what the root stage gives when its input current is at or below zero; ceiling (V) is where
    out stops (None: no ceiling).
    """

    def __init__(self, s32=S_NOM, b_u=0.0, k_ic=K_IC, g=G_CURV, floor=(2e-3) ** 2, ceiling=None):
        self.s32, self.b, self.k_ic, self.g, self.floor = s32, b_u * U_LINE, k_ic, g, floor
        self.ceiling = ceiling
        self.delta = k_ic * (SLOPE_OFFSET + SLOPE_POWER_ON) / (s32 * s32)

    def s(self, n):
        return self.s32 * slope_gain(n)

    def read(self, p_dbm, slope_code, icpt_code):
        x = float(vrms(p_dbm)) ** 2
        ms = self.s(slope_code) ** 2 * (x * (1 - self.g * x) + self.b_at(icpt_code))
        out = math.sqrt(max(self.floor, ms))
        return out if self.ceiling is None else min(out, self.ceiling)

    def b_at(self, icpt_code):
        """The part's ms offset (V^2) at an intercept code."""
        return self.b + (icpt_code - ICPT_MID) * self.delta
