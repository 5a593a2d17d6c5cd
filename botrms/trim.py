"""The production trim routine: both codes from CW readings at -20 and -10 dBm.

    result = trim(read, part="name")     # read(p_dbm, slope_code, icpt_code) -> out in volts

`read` measures one level at one pair of codes (a transient at the corner, the model's composed
sweeps, or a synthetic part in the tests). The readings of one round are independent: a caller
that can take them side by side passes read_many(list of (p_dbm, slope, icpt)) -> list of volts.
The law and the DAC laws are in botrms.law.

Round 1, slope R1_SLOPE, intercept 512 + IC_PRE (a positive pre-offset of about systematic +
    4 sigma, so that every part reads well above zero at -20 dBm; the low slope code keeps the
    largest reading under out's ceiling). Three readings: -20 and -10 dBm, and -20 dBm again at
    IC_SENS_STEP codes higher. Fit S1, b1 with the curvature g on the RF term,
        out^2 = S^2 (Vrms^2 (1 - g Vrms^2) + b),
    and measure the intercept sensitivity from the third reading,
        delta = (b(ic1 + step) - b1) / step,   b(ic) = V20^2 / S1^2 - c20,
    which the routine trusts (the estimate from S misses the spread of the root's R_o). The
    measured K_IC = delta S1^2 / (21 + n) must lie in law.K_IC_BAND, the spread over corners.
    Slope code from S1 and the DAC law S(n) ~ sqrt(21 + n), aiming at s_target(g); intercept code
    from b1 and delta, aiming at a small positive offset R1_AIM_U so that round 2's -20 dBm
    reading stays clear of the floor.
Round 2, at those codes: read -20 and -10 dBm, fit S2, b2. The slope is corrected from S2 by
    the DAC law; the intercept by secant through (code, b) of rounds 1 and 2, aiming at b = b_aim.
    Of the slope codes +-1 and intercept codes +-2 about those, it keeps the pair whose predicted
    law has the smallest worst error from -25 to -5 dBm, so that the two DACs' quantisation
    residues and the known compression partly cancel instead of adding.
rounds=1 stops after round 1 with codes aimed straight at b_aim. Round 3 (third_round=True, off
    by default, on in the model's trims) is one more secant step, taken only where round 2 shows
    that round 1 missed. At tt the model lands 0.5 u low after round 2, where -25 dBm reads near the
    root's floor and verification refuses; round 3 lands 5 codes higher and is verified.
Verification after the last code change: read -20 and -10 dBm at the final codes and refuse the
    part when a reading's law error exceeds VERIFY_TOL_DB, when the pattern says the root stage
    clipped, or when the law fitted through the two readings is off by more than
    VERIFY_LAW_TOL_DB anywhere from -25 to -5 dBm. A bench that reads these levels anyway calls
    trim(..., verify=False) and then verify(result, v20, v10) with its own readings.

Errors: a reading that is not positive or NaN, a reading at out's ceiling (given ceiling_v),
V10 <= V20, a clipped -20 dBm reading, a measured sensitivity outside its band, a code that
would leave its range (slope 0..127, intercept 0..1023): TrimError naming the part, the reading or
code, and why. No code is ever clipped silently; the model bench turns a TrimError into a failed
sample (pass = 0) with its `reason`.

The untrimmed-intercept figure (specification, Intercept error): b at the power-on codes, found
from round 1 and the measured sensitivity, b0 = b1 - (ic1 - 512) delta, then expressed as the
specification's fit without curvature would find it from readings at the power-on codes.

Reading accuracy. For +-1 dB at -25 dBm on at least 0.95 of parts, the routine needs readings
of out with at most 0.3 mV rms of noise and a resolution of 10 bits over 0 to vdd - 0.3 V
(0.88 mV at 1.2 V) or finer. This is a synthetic figure, not a transistor one. It comes from the
sweep in tests/test_reading_accuracy.py: 500 synthetic parts (part seed 1), S at code 32
log-uniform over 0.6x to 1.6x of u, ms offsets normal with law.OFFSET_SIGMA_U, K_IC and g at
their design values, each reading with Gaussian noise (seed 1000 + k for part k) and then
quantised. The share within +-1 dB at -25 dBm, with refused parts counted as failures, is the
same as the share over -25 to -5 dBm in every cell:

    noise (mV rms)      0      0.2    0.3    0.5    1      2      5
    12 bits, 0.22 mV    0.994  0.992  0.988  0.938  0.660  0.242  0.026
    10 bits, 0.88 mV    0.986  0.988  0.978  0.898  0.646  0.254  0.040
    8 bits, 3.5 mV      0.688  0.688  0.662  0.618  0.526  0.238  0.034

Most of the loss is round 2 refused for a clipped -20 dBm reading. Round 1 measures the
sensitivity over IC_SENS_STEP codes and carries it over about 420, so its aim of +1 u is missed
by 1.3 u rms at 0.3 mV (10 bits) and 2.7 u rms at 1 mV (12 bits). Note that verification judges
-25 dBm from its own two readings with no margin for their error. At 8 bits, 4.6 % of parts
pass it while reading down to -1.8 dB at -25 dBm.
"""
import dataclasses
import math

from botrms import law
from botrms.law import (CEILING_TOL_V, G_CURV, IC_PRE, IC_SENS_STEP, ICPT_CODES, ICPT_MID, K_IC,
                        K_IC_BAND, R1_SLOPE, SLOPE_CODES, SLOPE_OFFSET, STEP_LEVELS_DBM,
                        TRIM_LEVELS_DBM, U_LINE)

P20, P10 = TRIM_LEVELS_DBM
X20, X10 = (float(law.vrms(p)) ** 2 for p in TRIM_LEVELS_DBM)

IC_SENS_MIN_CODES = 32      # shortest intercept move that round 2 turns into a secant
R1_AIM_U = 1.0              # round 1 aims at b = +1 u: round 2 reads -20 dBm at +1.2 dB, clear of the floor
SENS_TOL = 0.25             # round 2's secant more than 25 % off round 1's sensitivity can't be right
CLIP_MS_FRAC = 0.10         # a -20 dBm reading carrying < 10 % of its ms signal is at the root's floor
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
    slope: int = R1_SLOPE
    icpt: int = ICPT_MID
    rounds: list = dataclasses.field(default_factory=list)
    readings: list = dataclasses.field(default_factory=list)
    sens_est: float = math.nan      # b per intercept code estimated from S, K_IC (21 + n) / S^2
    sens_meas: float = math.nan     # b per intercept code measured in round 1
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

def _checked(part, step, p, n, ic, v, ceiling_v=None):
    where = f"{p} dBm at slope {n}, icpt {ic}, {step}"
    try:
        v = float(v)
    except (TypeError, ValueError):
        raise TrimError(part, f"reading at {p} dBm is not a number", f"{v!r} at {where}") from None
    if math.isnan(v) or math.isinf(v):
        raise TrimError(part, f"reading at {p} dBm is {v}", where)
    if v <= 0:
        raise TrimError(part, f"reading at {p} dBm is not positive ({v:.4g} V)", where)
    if ceiling_v is not None and v >= ceiling_v - CEILING_TOL_V:
        raise TrimError(part, f"reading at {p} dBm is at out's ceiling ({v:.4g} V)",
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


def _slope_code(part, rnd, s_t):
    return _code(part, "slope", law.slope_code_for(rnd.s, rnd.slope, s_t), SLOPE_CODES,
                 f"{rnd.name}: S = {rnd.s:.3f} V/V at code {rnd.slope}, target {s_t:.3f} V/V")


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


# ---------------------------------------------------------------- the routine

class _Session:
    def __init__(self, read, read_many, part, g, b_aim, ceiling_v):
        self.read, self.read_many, self.part, self.g = read, read_many, part, g
        self.b_aim, self.ceiling_v = b_aim, ceiling_v
        self.result = TrimResult(part=part, g=g, b_aim=b_aim)

    def batch(self, step, requests):
        """Readings of one round, side by side where the caller can; checked in order."""
        if self.read_many is not None:
            volts = list(self.read_many(list(requests)))
        else:
            volts = [self.read(*r) for r in requests]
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

    def next_codes(self, prev, cur, sens_fallback):
        """Slope from cur's own S by the DAC law; intercept by secant through prev and cur (the
        fallback sensitivity where the move is too short); then the flattest neighbouring pair."""
        s_t = law.s_target(self.g)
        n = _slope_code(self.part, cur, s_t)
        sens = sens_fallback
        if abs(cur.icpt - prev.icpt) >= IC_SENS_MIN_CODES:
            sens = (prev.b - cur.b) / (prev.icpt - cur.icpt)
            if not (1 - SENS_TOL) < sens / sens_fallback < (1 + SENS_TOL):
                raise TrimError(self.part, f"intercept sensitivity {cur.name} can't be right",
                                f"{sens / U_LINE:.4f} u/code between codes {prev.icpt} and {cur.icpt},"
                                f" {sens_fallback / U_LINE:.4f} u/code before")

        def s_of_n(code):
            return cur.s * law.slope_gain(code) / law.slope_gain(cur.slope)

        def b_of_ic(code):
            return cur.b + (code - cur.icpt) * sens - self.b_aim

        ic = _code(self.part, "intercept", round(cur.icpt - (cur.b - self.b_aim) / sens), ICPT_CODES,
                   f"{cur.name}: offset {cur.b / U_LINE:+.2f} u at code {cur.icpt},"
                   f" {sens / U_LINE:.4f} u/code")
        n, ic = _flattest(s_of_n, b_of_ic, n, ic, self.g)
        return n, ic, sens


def trim(read, part="part", *, g=G_CURV, k_ic=K_IC, ic_pre=IC_PRE, third_round=False, verify=True,
         b_aim_u=0.0, read_many=None, ceiling_v=None, rounds=2):
    """Trim one part from CW readings at -20 and -10 dBm; return a TrimResult or raise TrimError.

    read(p_dbm, slope_code, icpt_code) -> volts; read_many(requests) -> volts, side by side.
    g: the curvature constant of the fit; k_ic: the design intercept constant (only for the
    estimate printed beside the measurement); ic_pre: round 1's pre-offset in codes;
    third_round: allow a third round where round 2 shows it is needed; verify: read -20 and
    -10 dBm again at the final codes and check them; b_aim_u: the fitted intercept to aim at, in
    u, and the low-end deficit the law is then judged with; ceiling_v: out's ceiling at the
    supply of use (vdd - 0.3 V), a reading at it is refused; rounds: 2, or 1 for round 1's codes.
    """
    if not (0 < ic_pre and ICPT_MID + ic_pre + IC_SENS_STEP <= ICPT_CODES[-1]):
        raise ValueError(f"ic_pre = {ic_pre} leaves no room for the sensitivity reading")
    if rounds not in (1, 2):
        raise ValueError(f"rounds = {rounds}: 1 or 2")
    ses = _Session(read, read_many, part, g, b_aim_u * U_LINE, ceiling_v)
    try:
        return _rounds(ses, k_ic, ic_pre, third_round, verify and rounds == 2, rounds)
    except TrimError as err:
        err.result = ses.result          # what was read and fitted before the refusal
        raise


def _rounds(ses, k_ic, ic_pre, third_round, verify, rounds):
    part, g, res = ses.part, ses.g, ses.result
    s_t = law.s_target(g)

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

    n2 = _slope_code(part, r1, s_t)
    ic_zero = round(ic1 - r1.b / res.sens_meas)
    _code(part, "intercept", ic_zero, ICPT_CODES,
          f"r1: offset {r1.b_u:+.2f} u at code {ic1}, {res.sens_meas / U_LINE:.4f} u/code;"
          f" about {res.b_poweron_u:+.1f} u at power-on")
    if rounds == 1:
        ic = _code(part, "intercept", round(ic1 - (r1.b - ses.b_aim) / res.sens_meas), ICPT_CODES,
                   f"r1: offset {r1.b_u:+.2f} u at code {ic1}")
        res.slope, res.icpt = n2, ic
        return res
    ic_r1 = min(ICPT_CODES[-1], round(ic1 - (r1.b - R1_AIM_U * U_LINE) / res.sens_meas))

    # round 2: slope by the DAC law from its own S, intercept by secant
    r2 = ses.round("r2", n2, ic_r1)
    n_f, ic_f, sens = ses.next_codes(r1, r2, res.sens_meas)

    # round 3: only when enabled and round 2's correction says it is needed
    if third_round:
        missed_u = abs(r2.b - (r1.b + (ic_r1 - ic1) * res.sens_meas)) / U_LINE
        if missed_u > R3_ICPT_U or abs(n_f - n2) > R3_SLOPE_CODES:
            r3 = ses.round("r3", n_f, ic_f)
            n_f, ic_f, _ = ses.next_codes(r2, r3, sens)
            res.third_round = "taken"
        else:
            res.third_round = "not needed"
    res.slope, res.icpt = n_f, ic_f

    if verify:
        v20, v10 = ses.batch("verify", [(P20, n_f, ic_f), (P10, n_f, ic_f)])
        res.readings[-2:] = []
        return _verify(res, v20, v10, ses.ceiling_v)
    return res


def verify(result, v20, v10, ceiling_v=None):
    """Check readings at -20 and -10 dBm taken at the result's final codes.

    Records them in result.readings (step "verify"), fills the final fit and returns the result
    with verified = True, or raises TrimError: a bad reading, V10 <= V20, a clipped -20 dBm
    reading, a reading's law error beyond VERIFY_TOL_DB, or the law fitted through the two
    readings beyond VERIFY_LAW_TOL_DB at any 1 dB step from -25 to -5 dBm.
    """
    part, n, ic, g = result.part, result.slope, result.icpt, result.g
    result.readings += [Reading("verify", P20, n, ic, v20), Reading("verify", P10, n, ic, v10)]
    v20 = _checked(part, "verify", P20, n, ic, v20, ceiling_v)
    v10 = _checked(part, "verify", P10, n, ic, v10, ceiling_v)
    _pair(part, "verify", n, ic, v20, v10)
    s, b = law.fit_two_point(v20, v10, g)
    _clear_of_floor(part, "verify", n, ic, b, v20, v10, g)
    e20, e10 = law.law_error_db(v20, P20), law.law_error_db(v10, P10)
    for p, e in ((P20, e20), (P10, e10)):
        if abs(e) > VERIFY_TOL_DB:
            raise TrimError(part, f"law error {e:+.2f} dB at {p} dBm after trim",
                            f"slope {n}, icpt {ic}; tolerance +-{VERIFY_TOL_DB} dB")
    p_lo = STEP_LEVELS_DBM[0]
    b_low = b - result.b_aim          # the expected ms offset at the bottom of the range
    if law.compressed(float(law.vrms(p_lo)) ** 2, g) + b_low <= 0:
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
