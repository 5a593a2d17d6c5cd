"""The detection law of botrmsprobe and the laws of its two trim DACs, as named design constants.

Line level P (dBm) into 50 ohm, detector absent:

    Vrms(P) = sqrt(10**(P/10) * 1 mW * 50 ohm)

Target law (specification):    out = S_NOM * Vrms,  S_NOM = 4.0 V/V
Law error at P:                 e(P) = 20 log10(out / (S_NOM * Vrms(P)))  dB

The chain squares, averages, then takes the root, so offsets add in the mean-square (ms) domain.
The routine fits, with one curvature constant g for all parts (driver + squarer compression, on
the RF term only, since the intercept DAC adds after the squarer):

    out^2 = S^2 * (Vrms^2 * (1 - g * Vrms^2) + b)

S is the slope (V/V), b the ms offset referred to the line (V^2 of Vrms^2). Knowing g, the trim
aims at b = +b_aim_u(T) (below) and S = s_target(g), which centres the compression over -25 to
-5 dBm. The unit of offsets is

    u = Vrms(-25 dBm)^2 = 158 uV^2   (the line's ms signal at -25 dBm)

Intercept error (specification, fit without g):  10 log10(1 + b / u)  dB.

Slope DAC (design review DR4): i_ref = (21 + n) LSB, n = sl[6:0]; out goes as sqrt(i_ref), so

    S(n) = S(32) * sqrt((21 + n) / 53)

Intercept DAC: ic[9:0] offset binary, code 512 adds nothing. The DAC current adds to the OTA's
signal current before the root, and i_ref multiplies everything after it, so one code moves

    out^2 by K_IC * (21 + n)   V^2,   i.e.   b by K_IC * (21 + n) / S(n)^2   (V^2 of Vrms^2).

Since S(n)^2 goes as (21 + n), the step in b does not depend on the slope code. K_IC * 53 / S^2 is
"the sensitivity estimated from S"; it is only an estimate because S does not reveal the V-to-I
resistor and the root stage's gain separately: trim.py measures it.
"""
import math

import numpy as np

# ---------------------------------------------------------------- line and target law

R_LINE = 50.0                       # ohm, the line's reference impedance
S_NOM = 4.0                         # V/V, out = S_NOM * Vrms (specification)
LEVELS_DBM = (-25, -20, -15, -10, -5)          # the five transistor levels
TRIM_LEVELS_DBM = (-20, -10)                   # the production routine's CW readings
STEP_LEVELS_DBM = tuple(range(-25, -4))        # 1 dB steps, -25 to -5 dBm (the model's 21)


def vrms(p_dbm):
    """Line RMS voltage (V) at level p_dbm into 50 ohm."""
    return np.sqrt(10.0 ** (np.asarray(p_dbm, dtype=float) / 10.0) * 1e-3 * R_LINE)


U_LINE = float(vrms(-25)) ** 2      # V^2, the unit u of ms offsets (line-referred)


def law_error_db(out, p_dbm):
    """20 log10(out / (S_NOM * Vrms(P))); raises ValueError for an output that is not positive."""
    out = np.asarray(out, dtype=float)
    if not np.all(np.isfinite(out)) or np.any(out <= 0):
        raise ValueError(f"law error needs a positive output, got {out} V at {p_dbm} dBm")
    err = 20.0 * np.log10(out / (S_NOM * vrms(p_dbm)))
    return float(err) if err.ndim == 0 else err


# ---------------------------------------------------------------- fitted law with curvature

# From the transistors at tt (first cut): a fit of out^2 = S^2 (Vrms^2 + b)(1 - g Vrms^2) through
# transient readings at -25, -20, -15, -10 and -5 dBm of the whole detector at slope 32 and
# intercept 512 (b = +0.87 u, near the trimmed state) gave g = 4.41 /V^2: 0.32 dB of reading at
# -5 dBm, driver and squarer compression plus the root's exponent error (at a +20 u offset the
# same fit gives 2.2 /V^2: the root's error depends on where it works, so g is taken where a
# trimmed part works). One number for all parts until the model gives the corners; 0 is the
# plain law. The Architecture's budget edge, 0.30 dB at -5 dBm, is 4.2 /V^2.
G_CURV = 4.4                        # 1/V^2


# The chain reads low at the bottom of its range at -40 C and not at 85 C once the law is fitted
# through -20 and -10 dBm (design notes, Readings and trim). Every part is trimmed at its
# temperature of use, so the routine aims the fitted intercept at b_aim_u(T) of that temperature.
T_COLD, T_HOT = -40.0, 85.0         # C, the specification's range
B_AIM_COLD_U = 0.20                 # u, the aim at T_COLD
B_AIM_HOT_U = -0.03                 # u, the aim at T_HOT


def b_aim_u(temp_c):
    """The fitted intercept (u) that the routine aims at for a part trimmed at temp_c (C), linear
    from B_AIM_COLD_U at T_COLD to B_AIM_HOT_U at T_HOT; ValueError outside that range."""
    if isinstance(temp_c, bool) or not isinstance(temp_c, (int, float)) or not math.isfinite(temp_c):
        raise ValueError(f"trim temperature {temp_c!r} is not a number of C")
    if not T_COLD <= temp_c <= T_HOT:
        raise ValueError(f"trim temperature {temp_c} C is outside {T_COLD:g} to {T_HOT:g} C")
    return B_AIM_COLD_U + (B_AIM_HOT_U - B_AIM_COLD_U) * (temp_c - T_COLD) / (T_HOT - T_COLD)


def law_out(p_dbm, s, b, g=G_CURV):
    """out = sqrt(S^2 (Vrms^2 (1 - g Vrms^2) + b)), zero where the ms argument is not positive."""
    x = vrms(p_dbm) ** 2
    ms = s * s * (x * (1.0 - g * x) + b)
    out = np.sqrt(np.maximum(ms, 0.0))
    return float(out) if np.ndim(out) == 0 else out


def s_target(g=G_CURV):
    """Slope the trim aims for: it centres the known compression over -25 to -5 dBm.

    With b = 0 the law error is 20 log10(S / S_NOM) + 10 log10(1 - g Vrms^2): aiming S at
    S_NOM / ((1 - g x(-25)) (1 - g x(-5)))^(1/4) makes the errors at -25 and -5 dBm equal and
    opposite (+-0.15 dB at G_CURV = 4.2) instead of 0 and -0.30 dB. g = 0 gives S_NOM.
    """
    c25, c5 = (1.0 - g * float(vrms(p)) ** 2 for p in (STEP_LEVELS_DBM[0], STEP_LEVELS_DBM[-1]))
    return S_NOM / (c25 * c5) ** 0.25


def compressed(x, g=G_CURV):
    """The RF term of the law, Vrms^2 (1 - g Vrms^2)."""
    return x * (1.0 - g * x)


def fit_two_point(v20, v10, g=G_CURV):
    """(S, b) of out^2 = S^2 (Vrms^2 (1 - g Vrms^2) + b), exact through the -20 and -10 dBm readings.

    With c = Vrms^2 (1 - g Vrms^2) the law is the line out^2 = S^2 (c + b):
    S^2 = (V10^2 - V20^2) / (c10 - c20),  b = V20^2 / S^2 - c20.
    """
    c20, c10 = (compressed(float(vrms(p)) ** 2, g) for p in TRIM_LEVELS_DBM)
    if not c10 > c20 > 0:
        raise ValueError(f"curvature g = {g} /V^2 leaves no signal growth from -20 to -10 dBm")
    if not v10 > v20:
        raise ValueError(f"fit needs V10 > V20, got V20 = {v20} V, V10 = {v10} V")
    s2 = (v10 * v10 - v20 * v20) / (c10 - c20)
    return math.sqrt(s2), v20 * v20 / s2 - c20


def intercept_error_db(b):
    """10 log10(1 + b / Vrms(-25 dBm)^2) dB; raises ValueError where 1 + b/u <= 0 (reads zero)."""
    r = 1.0 + b / U_LINE
    if not r > 0:
        raise ValueError(f"intercept undefined: offset b = {b / U_LINE:.2f} u leaves 1 + b/u = {r:.3f}"
                         " <= 0, the detector reads zero at -25 dBm")
    return 10.0 * math.log10(r)


# ---------------------------------------------------------------- slope DAC (DR4)

SLOPE_OFFSET = 21                   # i_ref = (SLOPE_OFFSET + n) LSB
SLOPE_CODES = range(0, 128)         # sl[6:0]
SLOPE_POWER_ON = 32


def slope_gain(n):
    """S(n) / S(32) = sqrt((21 + n) / 53)."""
    return math.sqrt((SLOPE_OFFSET + n) / (SLOPE_OFFSET + SLOPE_POWER_ON))


def slope_gain_db(n):
    return 20.0 * math.log10(slope_gain(n))


def slope_step_db(n):
    """Gain step from code n to n + 1: 10 log10((22 + n) / (21 + n)) dB, largest at n = 0."""
    return slope_gain_db(n + 1) - slope_gain_db(n)


def slope_code_for(s_now, n_now, s_target=S_NOM):
    """Nearest code in dB to s_target, from S = s_now measured at code n_now and the DAC law.

    May return a code outside SLOPE_CODES; the caller decides (trim raises).
    """
    x = (s_target / s_now) ** 2 * (SLOPE_OFFSET + n_now)      # the ideal (21 + n), real valued
    lo = math.floor(x)
    if lo < 1:
        return lo - SLOPE_OFFSET                               # far below code 0 anyway
    # nearest in log: pick lo or lo + 1 by the smaller |ln((21 + n) / x)|
    pick = lo if abs(math.log(lo / x)) <= abs(math.log((lo + 1) / x)) else lo + 1
    return pick - SLOPE_OFFSET


# ---------------------------------------------------------------- intercept DAC

ICPT_MID = 512                      # offset binary: 512 adds no offset
ICPT_CODES = range(0, 1024)         # ic[9:0]
ICPT_POWER_ON = ICPT_MID

# out^2 per intercept code per unit of (21 + n), V^2, as round 1 measures it (k_ic_meas of the cw
# bench, signoff run of the tree with the split-tail driver and the 21:1 intercept mirrors,
# 2026-12-23): 3.16e-6 at tt, 4.08e-6 at ss_hot, 2.62e-6 at ff_cold, 2.64e-6 at ff_hot and
# 7.52e-6 at ss_cold, where the root's sinks leave regulation near the top of round 1. The routine
# trusts its own measurement; K_IC only gives the estimate printed beside it.
K_IC = 3.16e-6

# The measured K_IC must fall in this band or the part is refused: the spread over the corners
# above, 2.62e-6 to 7.52e-6, with room of 0.6x below and 1.6x above for mismatch.
K_IC_BAND = (1.57e-6, 1.2e-5)


def icpt_step_b(s, n=SLOPE_POWER_ON, k_ic=K_IC):
    """The sensitivity estimated from S: b per intercept code, K_IC (21 + n) / S^2 (V^2 of Vrms^2)."""
    return k_ic * (SLOPE_OFFSET + n) / (s * s)


# ---------------------------------------------------------------- round 1

# Round 1 reads at intercept 512 + IC_PRE, a positive pre-offset of about systematic + 4 sigma,
# so that every part reads well above zero at -20 dBm, and at a low slope code, so that its
# largest reading (-10 dBm at the highest S and offset) stays R1_HEADROOM_V under out's ceiling.
# Its sensitivity reading is -20 dBm at IC_SENS_STEP codes above, which only adds offset.
IC_PRE = 447
IC_SENS_STEP = 64
R1_SLOPE = 12
OFFSET_SIGMA_U = 10.0               # ms offset sigma budget (architecture, Budgets), in u

# out's ceiling is vdd - CEILING_DROP_V. A reading within CEILING_TOL_V of it can't be right.
CEILING_DROP_V = 0.3
CEILING_TOL_V = 0.02
R1_HEADROOM_V = 0.1


def ceiling(vdd):
    return vdd - CEILING_DROP_V


assert 0 < IC_PRE and ICPT_MID + IC_PRE + IC_SENS_STEP <= ICPT_CODES[-1]
