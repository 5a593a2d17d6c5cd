"""The production trim routine: slope and intercept codes from CW readings at -20 and -10 dBm."""
import dataclasses
import math

import numpy as np

from botrms import law
from botrms.law import (CEILING_TOL_V, G_CURV, IC_PRE, IC_SENS_STEP, ICPT_CODES, ICPT_MID, K_IC,
                        K_IC_BAND, R1_SLOPE, SLOPE_CODES, SLOPE_OFFSET, STEP_LEVELS_DBM,
                        TRIM_LEVELS_DBM, U_LINE)

P20, P10 = TRIM_LEVELS_DBM
X20, X10 = (float(law.vrms(p)) ** 2 for p in TRIM_LEVELS_DBM)

R1_AIM_U = 1.0              # round 1 aims at b = +1 u: round 2 reads -20 dBm at +1.2 dB, clear of the floor
CLIP_MS_FRAC = 0.10         # a -20 dBm reading carrying < 10 % of its ms signal is at the root's floor
VERIFY_TOL_DB = 0.5         # law error of each verification reading, -20 and -10 dBm
VERIFY_LAW_TOL_DB = 1.0     # law fitted through them, every 1 dB step from -25 to -5 dBm

# Reading accuracy the routine needs: 0.3 mV rms of noise and 10 bits over 0 to vdd - 0.3 V keep
# 491 of the synthetic sweep's 500 parts within +-1 dB at -25 dBm (tests of reading accuracy).
READ_NOISE_V = 0.3e-3       # rms
READ_LSB_V = 0.88e-3        # 10 bits over 0.9 V, out's range at 1.2 V

# Verification adds GUARD_SIGMAS of that reading error, carried onto the fitted law, to the law
# error of each step (0.26 dB at -25 dBm on an exact part). Over the sweep's 500 parts at 0.3 mV
# and 10 bits it refuses none more (9 either way) and lets none out beyond 1 dB (2 without it),
# at the cost of 31 third rounds instead of 13. Read at 8 bits it refuses 117 instead of 89.
GUARD_SIGMAS = 2.0


class TrimError(ValueError):
    """A part the routine refuses. `reason` is one short line (the model bench prints it)."""

    def __init__(self, part, reason, detail=""):
        self.part, self.reason, self.detail = part, reason, detail
        self.result = None               # the partial TrimResult, attached where it is known
        super().__init__(f"trim refused part {part}: {reason}" + (f" ({detail})" if detail else ""))


@dataclasses.dataclass(frozen=True)
class Reading:
    step: str               # r1, sens, r2, r3, verify
    p_dbm: float
    slope: int
    icpt: int
    volts: object           # as read (a refused reading too)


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
    slope: int = R1_SLOPE
    icpt: int = ICPT_MID
    rounds: list = dataclasses.field(default_factory=list)
    readings: list = dataclasses.field(default_factory=list)
    sens_est: float = math.nan      # b per intercept code estimated from S, K_IC (21 + n) / S^2
    sens_meas: float = math.nan     # b per intercept code measured in round 1
    k_ic_meas: float = math.nan     # the same as out^2 per code per (21 + n), to compare with K_IC
    b_poweron_g: float = math.nan   # ms offset at the power-on codes (slope 32, intercept 512), with g
    b_poweron: float = math.nan     # the same as the specification's fit (no g) would find it
    third_round: str = "off"        # off, allowed, not needed, taken
    verified: bool = False
    s_final: float = math.nan       # fit through the verification readings, with g
    b_final: float = math.nan
    b_final_spec: float = math.nan  # the same readings fitted as the specification does (no g)
    verify_err_db: tuple = ()       # law error of the verification readings at -20 and -10 dBm
    verify_law_db: float = math.nan  # largest |law error| of the fitted law, -25 to -5 dBm
    verify_guard_db: float = math.nan  # guard band at that step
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


# CHECKS

def _checked(part, step, p, n, ic, v, ceiling_v=None):
    what = "verification reading" if step == "verify" else "reading"
    where = f"{p} dBm at slope {n}, icpt {ic}, {step}"
    if v is None:
        raise TrimError(part, f"{what} at {p} dBm did not settle", f"no value at {where}")

    # Text and bool are refused, not converted, because float() would read "0.05" or True as a
    # number and hide a broken reader.
    if isinstance(v, bool) or not isinstance(v, (int, float, np.floating)):
        raise TrimError(part, f"{what} at {p} dBm is not a number",
                        f"{v!r} ({type(v).__name__}) at {where}")
    v = float(v)
    if math.isnan(v) or math.isinf(v):
        raise TrimError(part, f"{what} at {p} dBm is {v}", where)
    if v <= 0:
        raise TrimError(part, f"{what} at {p} dBm is not positive ({v:.4g} V)", where)
    if ceiling_v is not None and v >= ceiling_v - CEILING_TOL_V:
        raise TrimError(part, f"{what} at {p} dBm is at out's ceiling ({v:.4g} V)",
                        f"{where}; ceiling {ceiling_v:.3f} V")
    return v


def _pair(part, step, n, ic, v20, v10):
    if v10 <= v20:
        raise TrimError(part, f"V10 <= V20 ({v10:.4g} V <= {v20:.4g} V)",
                        f"slope {n}, icpt {ic}, {step}: the output does not grow with level")


def _clear_of_floor(part, step, n, ic, b, v20, v10, g):
    """The ms argument at -20 dBm, (c20 + b) / c20, must be at least CLIP_MS_FRAC."""
    c20 = law.compressed(X20, g)
    if (c20 + b) / c20 < CLIP_MS_FRAC:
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
    at -20 and -10 dBm (equal to b for g = 0). Where the law reads zero at -20 dBm there are no
    readings to fit: b itself, which is below -3.16 u anyway."""
    if g == 0 or law.compressed(X20, g) + b <= 0:
        return b
    v20, v10 = (law.law_out(p, s, b, g) for p in TRIM_LEVELS_DBM)
    return law.fit_two_point(v20, v10, g=0.0)[1]


def _flattest(s_of_n, b_of_ic, n0, ic0, g):
    """Among slope codes n0 +- 1 and intercept codes ic0 +- 2 in range, the pair whose predicted
    law (S, b and the curvature g) has the smallest largest |law error| from -25 to -5 dBm."""
    c_lo = law.compressed(float(law.vrms(STEP_LEVELS_DBM[0])) ** 2, g)
    best, pick = math.inf, (n0, ic0)
    for n in (n0 - 1, n0, n0 + 1):
        for ic in range(ic0 - 2, ic0 + 3):
            if n not in SLOPE_CODES or ic not in ICPT_CODES or c_lo + b_of_ic(ic) <= 0:
                continue
            errs = law.law_error_db(law.law_out(STEP_LEVELS_DBM, s_of_n(n), b_of_ic(ic), g),
                                    STEP_LEVELS_DBM)
            worst = float(max(abs(errs)))
            if worst < best - 1e-9:
                best, pick = worst, (n, ic)
    return pick


def _guard_db(v20, v10, s, b, g):
    """GUARD_SIGMAS of the stated reading error carried onto the fitted law at each step, in dB.

    The fit interpolates out^2 between the readings, out_p^2 = (1 - w) V20^2 + w V10^2 with
    w = (c_p - c20) / (c10 - c20), so a reading error dV moves out_p^2 by 2 w V dV."""
    sigma = GUARD_SIGMAS * math.hypot(READ_NOISE_V, READ_LSB_V / math.sqrt(12.0))
    c20, c10 = law.compressed(X20, g), law.compressed(X10, g)
    guard = []
    for p in STEP_LEVELS_DBM:
        c = law.compressed(float(law.vrms(p)) ** 2, g)
        w = (c - c20) / (c10 - c20)
        spread = 2.0 * sigma * math.hypot((1.0 - w) * v20, w * v10)
        guard.append(10.0 / math.log(10.0) * spread / (s * s * (c + b)))
    return guard


# NEXT CODES

def _next_codes(result, rnd):
    """Slope from the round's own S by the DAC law; intercept from its b with the sensitivity
    measured in round 1; then the flattest neighbouring pair."""
    part, g, sens, b_aim = result.part, result.g, result.sens_meas, result.b_aim
    n = _code(part, "slope", law.slope_code_for(rnd.s, rnd.slope, law.s_target(g)), SLOPE_CODES,
              f"{rnd.name}: S = {rnd.s:.3f} V/V at code {rnd.slope},"
              f" target {law.s_target(g):.3f} V/V")

    def s_of_n(code):
        return rnd.s * law.slope_gain(code) / law.slope_gain(rnd.slope)

    def b_of_ic(code):
        return rnd.b + (code - rnd.icpt) * sens - b_aim

    ic = _code(part, "intercept", round(rnd.icpt - (rnd.b - b_aim) / sens), ICPT_CODES,
               f"{rnd.name}: offset {rnd.b / U_LINE:+.2f} u at code {rnd.icpt},"
               f" {sens / U_LINE:.4f} u/code")
    return _flattest(s_of_n, b_of_ic, n, ic, g)


# ROUNDS

class _Session:
    def __init__(self, read, read_many, part, g, b_aim, ceiling_v):
        self.read, self.read_many, self.part, self.g = read, read_many, part, g
        self.ceiling_v = ceiling_v
        self.result = TrimResult(part=part, g=g, b_aim=b_aim)

    def take(self, requests):
        """Readings side by side where the caller can, as read (not checked or recorded)."""
        if self.read_many is None:
            return [self.read(*r) for r in requests]
        volts = list(self.read_many(list(requests)))
        if len(volts) != len(requests):
            raise TrimError(self.part, f"{len(volts)} readings returned for {len(requests)} requested",
                            f"requests {requests}")
        return volts

    def batch(self, step, requests):
        volts = self.take(requests)
        for (p, n, ic), v in zip(requests, volts):
            self.result.readings.append(Reading(step, p, n, ic, v))
        return [_checked(self.part, step, p, n, ic, v, self.ceiling_v)
                for (p, n, ic), v in zip(requests, volts)]

    def fit(self, name, n, ic, v20, v10):
        _pair(self.part, name, n, ic, v20, v10)
        s, b = law.fit_two_point(v20, v10, self.g)
        _clear_of_floor(self.part, name, n, ic, b, v20, v10, self.g)
        rnd = Round(name, n, ic, s, b)
        self.result.rounds.append(rnd)
        return rnd

    def round(self, name, n, ic):
        v20, v10 = self.batch(name, [(P20, n, ic), (P10, n, ic)])
        return self.fit(name, n, ic, v20, v10)

    def verification(self):
        res = self.result
        return self.take([(P20, res.slope, res.icpt), (P10, res.slope, res.icpt)])


def trim(read, part="part", *, g=G_CURV, k_ic=K_IC, ic_pre=IC_PRE, third_round=True, verify=True,
         b_aim_u=0.0, read_many=None, ceiling_v=None, rounds=2):
    """Trim one part from CW readings at -20 and -10 dBm; return a TrimResult or raise TrimError.

    read(p_dbm, slope_code, icpt_code) -> volts; read_many(requests) -> volts, side by side.
    g: the curvature constant of the fit; k_ic: the design intercept constant (only for the
    estimate printed beside the measurement); ic_pre: round 1's pre-offset in codes;
    third_round: allow round 3 where verification finds the law off; verify: read -20 and
    -10 dBm at the final codes and verify them (verify=False leaves that to follow() and
    verify()); b_aim_u: the fitted intercept to aim at, in u, and the low-end deficit the law is
    then judged with; ceiling_v: out's ceiling at the supply of use (vdd - 0.3 V), a reading at it
    is refused; rounds: 2, or 1 for round 1's codes.
    """
    if not (0 < ic_pre and ICPT_MID + ic_pre + IC_SENS_STEP <= ICPT_CODES[-1]):
        raise ValueError(f"ic_pre = {ic_pre} leaves no room for the sensitivity reading")
    if rounds not in (1, 2):
        raise ValueError(f"rounds = {rounds}: 1 or 2")
    ses = _Session(read, read_many, part, g, b_aim_u * U_LINE, ceiling_v)
    ses.result.third_round = "allowed" if third_round and rounds == 2 else "off"
    try:
        _rounds(ses, k_ic, ic_pre, rounds)
        if verify and rounds == 2:
            follow(ses.result, *ses.verification(), ceiling_v)
            if not ses.result.verified:
                _verify(ses.result, *ses.verification(), ceiling_v)
        return ses.result
    except TrimError as err:
        err.result = ses.result          # what was read and fitted before the refusal
        raise


def _rounds(ses, k_ic, ic_pre, rounds):
    part, g, res = ses.part, ses.g, ses.result

    # round 1: low slope code, positive pre-offset, sensitivity reading above it
    n1, ic1 = R1_SLOPE, ICPT_MID + ic_pre
    ic2 = ic1 + IC_SENS_STEP
    v20a, v10a, v20b = ses.batch("r1", [(P20, n1, ic1), (P10, n1, ic1), (P20, n1, ic2)])
    res.readings[-1] = dataclasses.replace(res.readings[-1], step="sens")
    r1 = ses.fit("r1", n1, ic1, v20a, v10a)
    b_up = v20b * v20b / (r1.s ** 2) - law.compressed(X20, g)
    res.sens_est = law.icpt_step_b(r1.s, n1, k_ic)
    res.sens_meas = (b_up - r1.b) / (ic2 - ic1)
    res.k_ic_meas = res.sens_meas * r1.s ** 2 / (SLOPE_OFFSET + n1)
    if not K_IC_BAND[0] <= res.k_ic_meas <= K_IC_BAND[1]:
        raise TrimError(part, "measured intercept sensitivity can't be right",
                        f"K_IC {res.k_ic_meas:.3g} V^2 between codes {ic1} and {ic2} at -20 dBm,"
                        f" outside {K_IC_BAND[0]:.3g}..{K_IC_BAND[1]:.3g}")
    res.b_poweron_g = r1.b - (ic1 - ICPT_MID) * res.sens_meas
    res.b_poweron = _spec_frame(r1.s * law.slope_gain(law.SLOPE_POWER_ON) / law.slope_gain(n1),
                                res.b_poweron_g, g)

    # codes of round 2
    s_t = law.s_target(g)
    n2 = _code(part, "slope", law.slope_code_for(r1.s, n1, s_t), SLOPE_CODES,
               f"r1: S = {r1.s:.3f} V/V at code {n1}, target {s_t:.3f} V/V")
    ic_zero = round(ic1 - r1.b / res.sens_meas)
    _code(part, "intercept", ic_zero, ICPT_CODES,
          f"r1: offset {r1.b_u:+.2f} u at code {ic1}, {res.sens_meas / U_LINE:.4f} u/code;"
          f" about {res.b_poweron_u:+.1f} u at power-on")
    if rounds == 1:
        res.slope = n2
        res.icpt = _code(part, "intercept", round(ic1 - (r1.b - res.b_aim) / res.sens_meas),
                         ICPT_CODES, f"r1: offset {r1.b_u:+.2f} u at code {ic1}")
        return
    ic_r1 = min(ICPT_CODES[-1], round(ic1 - (r1.b - R1_AIM_U * U_LINE) / res.sens_meas))

    # round 2
    r2 = ses.round("r2", n2, ic_r1)
    res.slope, res.icpt = _next_codes(res, r2)


# VERIFICATION

def _judge(result, v20, v10, ceiling_v):
    """Check the readings at the final codes and fit them. Returns the fit and the refusal for a
    law that is off (None when it is not); raises TrimError for a reading that is bad."""
    if len(result.rounds) < 2:
        raise ValueError(f"part {result.part}: verification needs the codes of round 2 (trim(rounds=2))")
    if result.verified:
        raise ValueError(f"part {result.part}: already verified")
    part, n, ic, g = result.part, result.slope, result.icpt, result.g
    result.readings += [Reading("verify", P20, n, ic, v20), Reading("verify", P10, n, ic, v10)]
    v20 = _checked(part, "verify", P20, n, ic, v20, ceiling_v)
    v10 = _checked(part, "verify", P10, n, ic, v10, ceiling_v)
    _pair(part, "verify", n, ic, v20, v10)
    s, b = law.fit_two_point(v20, v10, g)
    _clear_of_floor(part, "verify", n, ic, b, v20, v10, g)
    fit = dict(v20=v20, v10=v10, s=s, b=b, e20=law.law_error_db(v20, P20),
               e10=law.law_error_db(v10, P10))

    # each reading
    for p, e in ((P20, fit["e20"]), (P10, fit["e10"])):
        if abs(e) > VERIFY_TOL_DB:
            return fit, TrimError(part, f"law error {e:+.2f} dB at {p} dBm after trim",
                                  f"slope {n}, icpt {ic}; tolerance +-{VERIFY_TOL_DB} dB")

    # the fitted law at every step, with the guard band
    p_lo = STEP_LEVELS_DBM[0]
    b_low = b - result.b_aim          # the expected ms offset at the bottom of the range
    if law.compressed(float(law.vrms(p_lo)) ** 2, g) + b_low <= 0:
        return fit, TrimError(part, f"fitted law reads zero at {p_lo} dBm after trim",
                              f"slope {n}, icpt {ic}; offset {b_low / U_LINE:+.2f} u")
    errs = law.law_error_db(law.law_out(STEP_LEVELS_DBM, s, b_low, g), STEP_LEVELS_DBM)
    guard = _guard_db(v20, v10, s, b_low, g)
    k = max(range(len(errs)), key=lambda j: abs(errs[j]) + guard[j])
    fit.update(law_db=float(abs(errs[k])), guard_db=guard[k])
    if abs(errs[k]) + guard[k] > VERIFY_LAW_TOL_DB:
        return fit, TrimError(part, f"fitted law {errs[k]:+.2f} dB at {STEP_LEVELS_DBM[k]} dBm after trim",
                              f"slope {n}, icpt {ic}; S = {s:.3f} V/V, offset {b / U_LINE:+.2f} u;"
                              f" guard band {guard[k]:.2f} dB, tolerance +-{VERIFY_LAW_TOL_DB} dB")
    return fit, None


def _accept(result, fit):
    result.s_final, result.b_final = fit["s"], fit["b"]
    result.b_final_spec = law.fit_two_point(fit["v20"], fit["v10"], g=0.0)[1]
    result.verify_err_db = (fit["e20"], fit["e10"])
    result.verify_law_db, result.verify_guard_db = fit["law_db"], fit["guard_db"]
    result.verified = True
    if result.third_round == "allowed":
        result.third_round = "not needed"
    return result


def _refuse(result, err):
    err.result = result
    raise err


def verify(result, v20, v10, ceiling_v=None):
    """Check readings at -20 and -10 dBm taken at the result's final codes.

    Records them in result.readings (step "verify"), fills the final fit and returns the result
    with verified = True, or raises TrimError: a reading that is missing (None) or bad,
    V10 <= V20, a clipped -20 dBm reading, a reading's law error beyond VERIFY_TOL_DB, or the
    law fitted through the two readings beyond VERIFY_LAW_TOL_DB, less its guard band, at any
    1 dB step from -25 to -5 dBm. It never takes a round.
    """
    try:
        fit, refusal = _judge(result, v20, v10, ceiling_v)
    except TrimError as err:
        _refuse(result, err)
    if refusal is not None:
        _refuse(result, refusal)
    return _accept(result, fit)


_verify = verify


def follow(result, v20, v10, ceiling_v=None):
    """Verify the readings at the final codes, or turn them into round 3.

    Where they pass, as verify(), the result comes back verified. Where only the law is off and a
    third round is allowed and not yet taken, the two readings become round 3's, the result gets
    new codes, verified False and third_round "taken", and the caller reads -20 and -10 dBm again
    at them and calls verify(). A bad reading, or a law that is off with no round left, raises
    TrimError, and so does a round 3 that would keep the codes.
    """
    try:
        fit, refusal = _judge(result, v20, v10, ceiling_v)
        if refusal is None:
            return _accept(result, fit)
        if result.third_round != "allowed":
            raise refusal

        # round 3 from the verification readings
        for k in (-2, -1):
            result.readings[k] = dataclasses.replace(result.readings[k], step="r3")
        r3 = Round("r3", result.slope, result.icpt, fit["s"], fit["b"])
        result.rounds.append(r3)
        result.third_round = "taken"
        codes = _next_codes(result, r3)
        if codes == (result.slope, result.icpt):
            raise TrimError(result.part, refusal.reason, refusal.detail + "; round 3 keeps these codes")
        result.slope, result.icpt = codes
        return result
    except TrimError as err:
        _refuse(result, err)
