"""The production trim routine: both codes from CW readings at -20 and -10 dBm.

    result = trim(read, part="name")     # read(p_dbm, slope_code, icpt_code) -> out in volts

`read` measures one level at one pair of codes (a transient at the corner, the model's composed
sweeps, or a synthetic part in the tests). The law and the DAC laws are in botrms.law.

Round 1, slope 32, intercept 512 + IC_PRE (design review DR1: a positive pre-offset of about
    systematic + 4 sigma, so that every part reads well above zero at -20 dBm).
    Read -20 and -10 dBm; fit S1, b1 with the curvature g:  out^2 = S^2 (Vrms^2 + b)(1 - g Vrms^2).
    Read -20 dBm again at a second intercept code ic2 and measure the intercept sensitivity
        delta = (b1 - b(ic2)) / (ic1 - ic2),   b(ic2) = V20'^2 / (S1^2 (1 - g x20)) - x20,
    instead of trusting the estimate from S, K_IC (21 + n) / S1^2, which can be 6 % off (second
    review, case 1: then round 2 overshoots, the -20 dBm reading clips at the root stage and the
    part ships reading zero at -25 dBm). ic2 is half way from ic1 towards the zero-offset code,
    so the offset stays about b1 / 2 > 0; a part that needs fewer than 2 IC_SENS_MIN_CODES of
    correction steps up by IC_SENS_MIN_CODES instead (the offset grows, the reading stays clear of
    the floor; its correction is so small that the sensitivity hardly matters).
    Slope code from S1 and the DAC law S(n) ~ sqrt(21 + n), aiming at s_target(g); intercept code
    from b1 and the measured delta, aiming at a small positive offset R1_AIM_U (so that the
    -20 dBm reading of round 2 stays clear of the floor), limited to the code range.
Round 2, at those codes: read -20 and -10 dBm, fit S2, b2, and correct both by secant:
    slope through (sqrt(21 + n), S) of rounds 1 and 2 (the DAC law alone where the codes are
    too close for a secant); intercept through (code, b) of rounds 1 and 2, i.e. the sensitivity
    measured again over the round-1 move (delta where that move is too short), aiming at b = 0.
    Of the slope codes +-1 and intercept codes +-2 about those, it keeps the pair whose predicted
    law (with g) has the smallest worst error from -25 to -5 dBm, so that the two DACs'
    quantisation residues and the known compression partly cancel instead of adding.
Round 3, off by default (third_round=False): the two rounds are exact on the law, and each round
    costs two transients (design review DR9). When enabled, it is taken only where round 2 shows
    that round 1 missed (its offset more than R3_ICPT_U from round 1's prediction, or its slope
    correction more than R3_SLOPE_CODES codes), a sign that a DAC law is not what the routine
    assumes; it is one more secant step, from round 2 to round 3.
Verification after the last code change (second review, case 1): read -20 and -10 dBm at the
    final codes and refuse the part when a reading's law error exceeds VERIFY_TOL_DB, when the
    pattern says the root stage clipped, or when the law fitted through the two readings is
    off by more than VERIFY_LAW_TOL_DB anywhere from -25 to -5 dBm (a -20 dBm reading within
    0.5 dB still allows -1.8 dB at -25 dBm). trim() takes these two readings itself through
    `read` (verify=True, the default): the bench reads all levels at the final codes afterwards
    anyway, so these two are duplicates, accepted. A bench that wants to save the two transients
    calls trim(..., verify=False) and then verify(result, v20, v10) with its own readings.

Errors: a reading that is not positive or NaN, V10 <= V20, a clipped -20 dBm reading, a measured
sensitivity that cannot be right, a code that would leave its range (slope 0..127, intercept
0..1023): TrimError naming the part, the reading or code, and why. No code is ever clipped
silently; the model bench turns a TrimError into a failed sample (pass = 0) with its `reason`.

The untrimmed-intercept figure (specification, Intercept error): b at the power-on codes, found
from round 1 and the sensitivity measured at slope 32, b0 = b1 - (ic1 - 512) delta, then expressed
as the specification's fit without curvature would find it from readings at the power-on codes
(the law evaluated there and refitted with g = 0: the compression's false intercept included).
"""
import dataclasses
import math

from botrms import law
from botrms.law import (G_CURV, IC_PRE, ICPT_CODES, ICPT_MID, K_IC, SLOPE_CODES, SLOPE_OFFSET,
                        SLOPE_POWER_ON, STEP_LEVELS_DBM, TRIM_LEVELS_DBM, U_LINE)

P20, P10 = TRIM_LEVELS_DBM
X20, X10 = (float(law.vrms(p)) ** 2 for p in TRIM_LEVELS_DBM)

IC_SENS_MIN_CODES = 32      # shortest step of the sensitivity reading (2.5 u at S = 4)
R1_AIM_U = 1.0              # round 1 aims at b = +1 u: round 2 reads -20 dBm at +1.2 dB, clear of the floor
SENS_TOL = 0.25             # a measured sensitivity more than 25 % off the estimate from S can't be right
CLIP_MS_FRAC = 0.10         # a -20 dBm reading carrying < 10 % of its ms signal is at the root's floor
SECANT_MIN_SLOPE_CODES = 4  # below this slope move, round 2 uses the DAC law instead of a secant
R3_ICPT_U = 1.0             # round 3 (when enabled) only where round 2 found the offset more than 1 u
                            # from what round 1 predicted
R3_SLOPE_CODES = 2          # ... or moved the slope by more than 2 codes
VERIFY_TOL_DB = 0.5         # law error of each verification reading, -20 and -10 dBm
VERIFY_LAW_TOL_DB = 1.0     # law fitted through them, every 1 dB step from -25 to -5 dBm


class TrimError(ValueError):
    """A part the routine refuses. `reason` is one short line (the model bench prints it)."""

    def __init__(self, part, reason, detail=""):
        self.part, self.reason, self.detail = part, reason, detail
        self.result = None               # trim() attaches the partial TrimResult
        super().__init__(f"trim refused part {part}: {reason}" + (f" ({detail})" if detail else ""))


@dataclasses.dataclass(frozen=True)
class Reading:
    step: str               # r1, sens, r2, r3, verify
    p_dbm: float
    slope: int
    icpt: int
    volts: float            # as read (a refused reading too)


@dataclasses.dataclass(frozen=True)
class Round:
    name: str
    slope: int
    icpt: int
    s: float                # fitted slope, V/V (with the curvature g)
    b: float                # fitted ms offset, V^2 of Vrms^2

    @property
    def b_u(self):
        return self.b / U_LINE


@dataclasses.dataclass
class TrimResult:
    part: str
    g: float
    slope: int = SLOPE_POWER_ON
    icpt: int = ICPT_MID
    rounds: list = dataclasses.field(default_factory=list)
    readings: list = dataclasses.field(default_factory=list)
    sens_est: float = math.nan      # b per intercept code estimated from S, K_IC (21 + n) / S^2
    sens_meas: float = math.nan     # b per intercept code measured at slope 32 (two -20 dBm readings)
    k_ic_meas: float = math.nan     # the same as out^2 per code per (21 + n), to compare with K_IC
    b_poweron_g: float = math.nan   # ms offset at the power-on codes (slope 32, intercept 512), with g
    b_poweron: float = math.nan     # the same as the specification's fit (no g) would find it
    third_round: str = "off"        # off, not needed, taken
    verified: bool = False
    s_final: float = math.nan       # fit through the verification readings, with g
    b_final: float = math.nan
    b_final_spec: float = math.nan  # the same readings fitted as the specification does (no g)
    verify_err_db: tuple = ()       # law error of the verification readings at -20 and -10 dBm
    verify_law_db: float = math.nan  # largest |law error| of the fitted law, -25 to -5 dBm
    b_aim: float = 0.0              # the intercept aimed at (V^2 of Vrms^2), trim(b_aim_u=...)

    @property
    def b_poweron_u(self):
        return self.b_poweron / U_LINE

    @property
    def icpt_untrimmed_db(self):
        """Specification's untrimmed intercept error; raises ValueError where the part reads zero."""
        return law.intercept_error_db(self.b_poweron)

    @property
    def icpt_trimmed_db(self):
        """Specification's intercept error after trim, from the readings at the final codes."""
        return law.intercept_error_db(self.b_final_spec)


# ---------------------------------------------------------------- checks

def _checked(part, step, p, n, ic, v):
    where = f"{p} dBm at slope {n}, icpt {ic}, {step}"
    try:
        v = float(v)
    except (TypeError, ValueError):
        raise TrimError(part, f"reading at {p} dBm is not a number", f"{v!r} at {where}") from None
    if math.isnan(v) or math.isinf(v):
        raise TrimError(part, f"reading at {p} dBm is {v}", where)
    if v <= 0:
        raise TrimError(part, f"reading at {p} dBm is not positive ({v:.4g} V)", where)
    return v


def _pair(part, step, n, ic, v20, v10):
    if v10 <= v20:
        raise TrimError(part, f"V10 <= V20 ({v10:.4g} V <= {v20:.4g} V)",
                        f"slope {n}, icpt {ic}, {step}: the output does not grow with level")


def _clear_of_floor(part, step, n, ic, b, v20, v10):
    """The ms argument at -20 dBm, (x20 + b) / x20, must be at least CLIP_MS_FRAC."""
    frac = (X20 + b) / X20
    if frac < CLIP_MS_FRAC:
        ratio = v20 / (v10 / math.sqrt(10.0))
        raise TrimError(part, f"root stage clipped at -20 dBm ({step})",
                        f"V20 = {v20:.4g} V is {ratio:.2f} of V10/sqrt(10) at slope {n}, icpt {ic};"
                        f" offset {b / U_LINE:+.2f} u")


def _code(part, kind, code, codes, why):
    if code not in codes:
        raise TrimError(part, f"{kind} code {code} out of range {codes[0]}..{codes[-1]}", why)
    return code


def _spec_frame(s, b, g):
    """b as the specification's fit without curvature would find it from readings of the law
    out^2 = S^2 (x + b)(1 - g x) at -20 and -10 dBm (equal to b for g = 0). Where the law reads
    zero at -20 dBm there are no readings to fit: b itself, which is below -3.16 u anyway."""
    if g == 0 or X20 + b <= 0:
        return b
    v20, v10 = (law.law_out(p, s, b, g) for p in TRIM_LEVELS_DBM)
    return law.fit_two_point(v20, v10, g=0.0)[1]


def _nearest_slope(s_of_r, s_t, r_star):
    """Nearest slope code in dB to s_t, given S as a function of r = sqrt(21 + n) near r_star."""
    n_real = r_star * r_star - SLOPE_OFFSET
    cands = [math.floor(n_real), math.floor(n_real) + 1]
    score = []
    for n in cands:
        s = s_of_r(math.sqrt(max(SLOPE_OFFSET + n, 1e-9)))
        score.append(abs(math.log(s / s_t)) if s > 0 else math.inf)
    return cands[0] if score[0] <= score[1] else cands[1]


# ---------------------------------------------------------------- the routine

class _Session:
    def __init__(self, read, part, g, k_ic, b_aim=0.0):
        self.read, self.part, self.g, self.k_ic, self.b_aim = read, part, g, k_ic, b_aim
        self.result = TrimResult(part=part, g=g, b_aim=b_aim)

    def one(self, step, p, n, ic):
        v = self.read(p, n, ic)
        self.result.readings.append(Reading(step, p, n, ic, v))    # as read, checked next
        return _checked(self.part, step, p, n, ic, v)

    def round(self, name, n, ic):
        v20 = self.one(name, P20, n, ic)
        v10 = self.one(name, P10, n, ic)
        _pair(self.part, name, n, ic, v20, v10)
        s, b = law.fit_two_point(v20, v10, self.g)
        _clear_of_floor(self.part, name, n, ic, b, v20, v10)
        rnd = Round(name, n, ic, s, b)
        self.result.rounds.append(rnd)
        return rnd, v20, v10

    def secant(self, prev, cur, sens_fallback):
        """Next codes from two rounds: slope and intercept each by secant (or the law, if too close),
        then the pair of neighbouring codes whose predicted law is flattest (_flattest)."""
        s_t = law.s_target(self.g)
        r0, r1 = math.sqrt(SLOPE_OFFSET + prev.slope), math.sqrt(SLOPE_OFFSET + cur.slope)
        k = (cur.s - prev.s) / (r1 - r0) if abs(cur.slope - prev.slope) >= SECANT_MIN_SLOPE_CODES else 0.0
        if not 0.5 < k / (cur.s / r1) < 2.0:      # no secant, or one that disagrees with the law:
            k = cur.s / r1                        # the DAC law alone, S ~ sqrt(21 + n)

        def s_of_n(n):
            return cur.s + k * (math.sqrt(SLOPE_OFFSET + n) - r1)

        n = _nearest_slope(lambda r: cur.s + k * (r - r1), s_t, r1 + (s_t - cur.s) / k)
        _code(self.part, "slope", n, SLOPE_CODES,
              f"{cur.name}: S = {cur.s:.3f} V/V at code {cur.slope}, target {s_t:.3f} V/V")
        sens = sens_fallback
        if abs(cur.icpt - prev.icpt) >= IC_SENS_MIN_CODES:
            sens = (prev.b - cur.b) / (prev.icpt - cur.icpt)
            if not (1 - SENS_TOL) < sens / sens_fallback < (1 + SENS_TOL):
                raise TrimError(self.part, f"intercept sensitivity {cur.name} can't be right",
                                f"{sens / U_LINE:.4f} u/code between codes {prev.icpt} and {cur.icpt},"
                                f" {sens_fallback / U_LINE:.4f} u/code before")

        def b_of_ic(ic):
            return cur.b + (ic - cur.icpt) * sens

        ic = _code(self.part, "intercept", round(cur.icpt - (cur.b - self.b_aim) / sens), ICPT_CODES,
                   f"{cur.name}: offset {cur.b / U_LINE:+.2f} u at code {cur.icpt},"
                   f" {sens / U_LINE:.4f} u/code")
        n, ic = _flattest(s_of_n, lambda c: b_of_ic(c) - self.b_aim, n, ic, self.g)
        return n, ic, sens


def _flattest(s_of_n, b_of_ic, n0, ic0, g):
    """Among slope codes n0 +- 1 and intercept codes ic0 +- 2 in range, the pair whose predicted
    law (S, b and the curvature g) has the smallest largest |law error| from -25 to -5 dBm.

    The quantisation residues of the two DACs and the known compression then partly cancel
    instead of adding; on the synthetic law this takes the worst error from 0.32 to about 0.2 dB.
    """
    x_lo = float(law.vrms(STEP_LEVELS_DBM[0])) ** 2
    best, pick = math.inf, (n0, ic0)
    for n in (n0 - 1, n0, n0 + 1):
        for ic in range(ic0 - 2, ic0 + 3):
            if n not in SLOPE_CODES or ic not in ICPT_CODES or x_lo + b_of_ic(ic) <= 0:
                continue
            s = s_of_n(n)
            if s <= 0:
                continue
            errs = law.law_error_db(law.law_out(STEP_LEVELS_DBM, s, b_of_ic(ic), g), STEP_LEVELS_DBM)
            worst = float(max(abs(errs)))
            if worst < best - 1e-9:
                best, pick = worst, (n, ic)
    return pick


def trim(read, part="part", *, g=G_CURV, k_ic=K_IC, ic_pre=IC_PRE, third_round=False, verify=True,
         b_aim_u=0.0):
    """Trim one part from CW readings at -20 and -10 dBm; return a TrimResult or raise TrimError.

    read(p_dbm, slope_code, icpt_code) -> volts. g: the curvature constant of the fit; k_ic: the
    design intercept constant (only for the estimate the measurement is checked against);
    ic_pre: round 1's pre-offset in codes; third_round: allow a third round where round 2 shows
    it is needed; verify: read -20 and -10 dBm again at the final codes and check them (else the
    caller must call verify(result, v20, v10) with its own readings at the final codes).
    b_aim_u: the fitted intercept to aim at, in u, and the low-end deficit the law is then judged
    with (the part's ms at the bottom of the range taken as fitted b - b_aim): 0 for a part whose
    root follows the law to the bottom; law.B_AIM_U for this circuit's root (botrms/law.py).
    """
    if not 0 < ic_pre < ICPT_CODES[-1] - ICPT_MID:
        raise ValueError(f"ic_pre = {ic_pre} leaves no room for round 1 (0 < ic_pre < 511)")
    ses = _Session(read, part, g, k_ic, b_aim_u * U_LINE)
    try:
        return _rounds(ses, ic_pre, third_round, verify)
    except TrimError as err:
        err.result = ses.result          # what was read and fitted before the refusal
        raise


def _rounds(ses, ic_pre, third_round, verify):
    read, part, g, k_ic, res = ses.read, ses.part, ses.g, ses.k_ic, ses.result

    # round 1: power-on slope, positive pre-offset (DR1)
    n1, ic1 = SLOPE_POWER_ON, ICPT_MID + ic_pre
    r1, v20a, v10a = ses.round("r1", n1, ic1)
    res.sens_est = law.icpt_step_b(r1.s, n1, k_ic)
    half = round(0.5 * r1.b / res.sens_est)
    ic2 = ic1 - half if half >= IC_SENS_MIN_CODES else min(ICPT_CODES[-1], ic1 + IC_SENS_MIN_CODES)
    v20b = ses.one("sens", P20, n1, ic2)
    b2nd = v20b * v20b / (r1.s ** 2 * (1.0 - g * X20)) - X20
    _clear_of_floor(part, "sens", n1, ic2, b2nd, v20b, v10a)
    res.sens_meas = (r1.b - b2nd) / (ic1 - ic2)
    res.k_ic_meas = res.sens_meas * r1.s ** 2 / (SLOPE_OFFSET + n1)
    if not (1 - SENS_TOL) < res.sens_meas / res.sens_est < (1 + SENS_TOL):
        raise TrimError(part, "measured intercept sensitivity can't be right",
                        f"{res.sens_meas / U_LINE:.4f} u/code between codes {ic1} and {ic2} at -20 dBm,"
                        f" estimate from S {res.sens_est / U_LINE:.4f} u/code")
    res.b_poweron_g = r1.b - (ic1 - ICPT_MID) * res.sens_meas
    res.b_poweron = _spec_frame(r1.s, res.b_poweron_g, g)

    s_t = law.s_target(g)
    n2 = _code(part, "slope", law.slope_code_for(r1.s, n1, s_t), SLOPE_CODES,
               f"r1: S = {r1.s:.3f} V/V at code {n1}, target {s_t:.3f} V/V")
    ic_zero = round(ic1 - r1.b / res.sens_meas)
    _code(part, "intercept", ic_zero, ICPT_CODES,
          f"r1: offset {r1.b_u:+.2f} u at code {ic1}, {res.sens_meas / U_LINE:.4f} u/code;"
          f" about {res.b_poweron_u:+.1f} u at power-on")
    ic_r1 = min(ICPT_CODES[-1], round(ic1 - (r1.b - R1_AIM_U * U_LINE) / res.sens_meas))

    # round 2: secant on both codes
    r2, _, _ = ses.round("r2", n2, ic_r1)
    n_f, ic_f, sens = ses.secant(r1, r2, res.sens_meas)

    # round 3: only when enabled and round 2's correction says it is needed
    if third_round:
        missed_u = abs(r2.b - (r1.b + (ic_r1 - ic1) * res.sens_meas)) / U_LINE
        if missed_u > R3_ICPT_U or abs(n_f - n2) > R3_SLOPE_CODES:
            r3, _, _ = ses.round("r3", n_f, ic_f)
            n_f, ic_f, _ = ses.secant(r2, r3, sens)
            res.third_round = "taken"
        else:
            res.third_round = "not needed"
    res.slope, res.icpt = n_f, ic_f

    if verify:
        return _verify(res, read(P20, n_f, ic_f), read(P10, n_f, ic_f))
    return res


def verify(result, v20, v10):
    """Check readings at -20 and -10 dBm taken at the result's final codes.

    Records them in result.readings (step "verify"), fills the final fit and returns the result
    with verified = True, or raises TrimError: a bad reading, V10 <= V20, a clipped -20 dBm
    reading, a reading's law error beyond VERIFY_TOL_DB, or the law fitted through the two
    readings beyond VERIFY_LAW_TOL_DB at any 1 dB step from -25 to -5 dBm.
    """
    part, n, ic, g = result.part, result.slope, result.icpt, result.g
    result.readings += [Reading("verify", P20, n, ic, v20), Reading("verify", P10, n, ic, v10)]
    v20 = _checked(part, "verify", P20, n, ic, v20)
    v10 = _checked(part, "verify", P10, n, ic, v10)
    _pair(part, "verify", n, ic, v20, v10)
    s, b = law.fit_two_point(v20, v10, g)
    _clear_of_floor(part, "verify", n, ic, b, v20, v10)
    e20, e10 = law.law_error_db(v20, P20), law.law_error_db(v10, P10)
    for p, e in ((P20, e20), (P10, e10)):
        if abs(e) > VERIFY_TOL_DB:
            raise TrimError(part, f"law error {e:+.2f} dB at {p} dBm after trim",
                            f"slope {n}, icpt {ic}; tolerance +-{VERIFY_TOL_DB} dB")
    p_lo = STEP_LEVELS_DBM[0]
    b_low = b - result.b_aim          # the expected ms offset at the bottom of the range
    if float(law.vrms(p_lo)) ** 2 + b_low <= 0:
        raise TrimError(part, f"fitted law reads zero at {p_lo} dBm after trim",
                        f"slope {n}, icpt {ic}; offset {b_low / U_LINE:+.2f} u")
    errs = law.law_error_db(law.law_out(STEP_LEVELS_DBM, s, b_low, g), STEP_LEVELS_DBM)
    i = max(range(len(errs)), key=lambda k: abs(errs[k]))
    if abs(errs[i]) > VERIFY_LAW_TOL_DB:
        raise TrimError(part, f"fitted law {errs[i]:+.2f} dB at {STEP_LEVELS_DBM[i]} dBm after trim",
                        f"slope {n}, icpt {ic}; S = {s:.3f} V/V, offset {b / U_LINE:+.2f} u;"
                        f" tolerance +-{VERIFY_LAW_TOL_DB} dB")
    result.s_final, result.b_final = s, b
    result.b_final_spec = law.fit_two_point(v20, v10, g=0.0)[1]
    result.verify_err_db = (e20, e10)
    result.verify_law_db = float(abs(errs[i]))
    result.verified = True
    return result


_verify = verify
