"""The production trim routine on synthetic parts (architecture, section Trim; design review DR1,
DR4, DR5; second review, case 1). The synthetic part follows the fitted law exactly, with a root
stage that clips at a floor (tests/synthetic.py); offsets are in u = Vrms(-25 dBm)^2."""
import math

import numpy as np
import pytest

from botrms import law
from synthetic import SyntheticPart
from botrms.law import (G_CURV, ICPT_CODES, ICPT_MID, K_IC, SLOPE_CODES, STEP_LEVELS_DBM, U_LINE,
                        law_error_db, law_out)
from botrms import trim as routine
from botrms.trim import R1_AIM_U, X20, TrimError, follow, trim, verify

SIGMA_U = law.OFFSET_SIGMA_U                     # 10 u (architecture, Budgets)
REACH_MISS = pytest.mark.xfail(strict=False, reason="listed miss: with K_IC as measured (3.16e-6 V^2) the"
                               " intercept DAC reaches about +-34 u at S = 4, short of a part at +3 or +4 sigma"
                               " of the 10 u budget plus round 1's pre-offset (icpt_reach, signoff/pending)")
DR1_REACH_MISS = pytest.mark.xfail(strict=False, reason="listed miss: with K_IC as measured (3.16e-6 V^2) the"
                                   " intercept DAC reaches about +-34 u at S = 4 and the pre-offset adds about"
                                   " 30 u, short of 4 sigma = 40 u (icpt_reach, signoff/pending)")
TOL_EXACT_DB = 0.5                               # the synthetic law is exact: +-1 dB with room


def law_errors(part, res):
    """Law error of the part at every 1 dB step from -25 to -5 dBm at the result's codes."""
    return [law_error_db(part.read(p, res.slope, res.icpt), p) for p in STEP_LEVELS_DBM]


class Recorder:
    """A read callback that logs every call and fails the test on a code out of range."""

    def __init__(self, read):
        self.inner, self.calls = read, []

    def __call__(self, p, n, ic):
        assert n in SLOPE_CODES and ic in ICPT_CODES, f"read called at codes {n}, {ic}"
        self.calls.append((p, n, ic))
        return self.inner(p, n, ic)


def refusal(read, match, **kw):
    with pytest.raises(TrimError) as info:
        trim(read, part="P7", **kw)
    err = info.value
    assert "P7" in str(err) and err.reason in str(err)
    assert "\n" not in err.reason and not err.reason.lower().startswith("error")
    assert match in err.reason, err.reason
    return err


# ---------------------------------------------------------------- DR1: offsets up to 4 sigma

@pytest.mark.parametrize("n_sigma", [pytest.param(-4.0, marks=DR1_REACH_MISS), -1.1, 0.0,
                                     pytest.param(4.0, marks=DR1_REACH_MISS)])
def test_dr1_parts_at_every_offset_trim(n_sigma):
    part = SyntheticPart(b_u=n_sigma * SIGMA_U)
    rec = Recorder(part.read)
    res = trim(rec, part=f"dr1{n_sigma:+}")
    assert res.verified
    assert max(abs(e) for e in law_errors(part, res)) <= TOL_EXACT_DB
    # round 1 reads well above zero at -20 dBm, thanks to the pre-offset (DR1)
    v20_r1 = next(r.volts for r in res.readings if r.step == "r1" and r.p_dbm == -20)
    assert law_error_db(v20_r1, -20) > -3.0
    # every reading is in the list, in order: two rounds, one sensitivity reading, verification
    assert [r.step for r in res.readings] == ["r1", "r1", "sens", "r2", "r2", "verify", "verify"]
    assert [(r.p_dbm, r.slope, r.icpt) for r in res.readings] == rec.calls
    # the power-on offset comes back from the rounds and the measured sensitivity
    assert res.b_poweron_g / U_LINE == pytest.approx(n_sigma * SIGMA_U, abs=0.01)
    assert res.third_round == "not needed"


@pytest.mark.parametrize("n_sigma", [0.0, 1.1, pytest.param(4.0, marks=DR1_REACH_MISS)])
def test_untrimmed_intercept_is_what_the_specification_fit_would_find(n_sigma):
    """The figure equals a fit without curvature through readings at the power-on codes."""
    part = SyntheticPart(b_u=n_sigma * SIGMA_U)
    res = trim(part.read, part="icpt")
    v20, v10 = (part.read(p, law.SLOPE_POWER_ON, ICPT_MID) for p in law.TRIM_LEVELS_DBM)
    b_direct = law.fit_two_point(v20, v10, g=0.0)[1]
    assert res.b_poweron == pytest.approx(b_direct, rel=1e-6, abs=1e-4 * U_LINE)
    assert res.icpt_untrimmed_db == pytest.approx(law.intercept_error_db(b_direct), abs=1e-4)
    assert abs(res.icpt_trimmed_db) < 0.5


def test_untrimmed_intercept_of_a_part_that_reads_zero_raises():
    res = trim(SyntheticPart(b_u=-1.1 * SIGMA_U).read, part="neg")
    with pytest.raises(ValueError, match="reads zero"):
        res.icpt_untrimmed_db


# ---------------------------------------------------------------- DR5: compressed law

@pytest.mark.parametrize("n_sigma", [-1.1, 0.0, 3.0])
@pytest.mark.parametrize("g_part, g_fit", [(G_CURV, G_CURV), (2 * G_CURV, 2 * G_CURV),
                                           (2 * G_CURV, G_CURV)])
def test_dr5_compressed_law_within_the_per_level_budget(g_part, g_fit, n_sigma):
    """Architecture's error budget after the fit: sums of 0.86 dB at -25 and 0.55 dB at -5 dBm."""
    part = SyntheticPart(b_u=n_sigma * SIGMA_U, g=g_part)
    errs = law_errors(part, trim(part.read, part="dr5", g=g_fit))
    assert abs(errs[0]) <= 0.86 and abs(errs[-1]) <= 0.55
    assert max(abs(e) for e in errs) <= 1.0


@pytest.mark.parametrize("n_sigma", [-1.1, 0.0, 3.0])
def test_dr5_design_curvature_within_the_compression_row(n_sigma):
    """With g at the design value and known to the fit, -25 and -5 dBm stay inside the budget's
    compression row (0.20 dB), quantisation residues of both DACs included."""
    part = SyntheticPart(b_u=n_sigma * SIGMA_U, g=G_CURV)
    errs = law_errors(part, trim(part.read, part="dr5"))
    assert abs(errs[0]) <= 0.20 and abs(errs[-1]) <= 0.20


@pytest.mark.xfail(strict=False, reason="listed miss: twice the budget's compression (0.6 dB raw at"
                   " -5 dBm) leaves about +-0.30 dB after the best fit; the 0.20 dB compression row"
                   " holds only up to the budget's 0.30 dB raw")
def test_dr5_twice_the_curvature_within_the_compression_row():
    part = SyntheticPart(g=2 * G_CURV)
    errs = law_errors(part, trim(part.read, part="dr5x2", g=2 * G_CURV))
    assert abs(errs[0]) <= 0.20 and abs(errs[-1]) <= 0.20


# ---------------------------------------------------------------- DR4: the slope DAC's reach

@pytest.mark.parametrize("n_needed", [0, 1, 126, 127])
def test_slopes_at_both_ends_of_the_dac_reach_trim(n_needed):
    s32 = law.s_target(G_CURV) / law.slope_gain(n_needed)    # S reaches the target at n_needed
    part = SyntheticPart(s32=s32)
    res = trim(Recorder(part.read), part=f"s{n_needed}")
    assert res.slope == n_needed
    assert max(abs(e) for e in law_errors(part, res)) <= TOL_EXACT_DB


@pytest.mark.parametrize("n_needed", [-1, 128])
def test_a_slope_just_outside_the_reach_is_refused_naming_the_code(n_needed):
    part = SyntheticPart(s32=law.s_target(G_CURV) / law.slope_gain(n_needed))
    refusal(Recorder(part.read), f"slope code {n_needed} out of range 0..127")


# ---------------------------------------------------------------- second review, case 1

@pytest.mark.parametrize("k_off", [1.06, 0.94])
def test_case1_sensitivity_off_the_estimate_from_s(k_off):
    """+3 sigma offset, true intercept sensitivity 6 % off the design constant: the routine must
    end within +-1 dB at -25 dBm (not read zero), or refuse the part."""
    part = SyntheticPart(b_u=3 * SIGMA_U, k_ic=k_off * K_IC)
    try:
        res = trim(Recorder(part.read), part="case1")
    except TrimError:
        return                                               # refused: acceptable, never shipped
    assert part.read(-25, res.slope, res.icpt) > 0.5 * law.S_NOM * float(law.vrms(-25))
    assert abs(law_errors(part, res)[0]) <= 1.0
    assert max(abs(e) for e in law_errors(part, res)) <= TOL_EXACT_DB
    # the routine measured the part's own sensitivity; the estimate from S is 6 % off
    assert res.sens_meas == pytest.approx(part.delta, rel=1e-6)
    assert res.sens_est / part.delta == pytest.approx(1 / k_off, rel=1e-3)
    assert res.k_ic_meas == pytest.approx(k_off * K_IC, rel=1e-6)


@REACH_MISS
def test_case1_the_estimate_from_s_alone_would_clip_round_2():
    """The hazard is real on this part: round 1 aimed with the estimate from S would put the
    -20 dBm reading of round 2 below the root stage's floor."""
    part = SyntheticPart(b_u=4 * SIGMA_U, k_ic=1.06 * K_IC)
    res = trim(part.read, part="case1")
    r1 = res.rounds[0]
    ic_est = round(r1.icpt - (r1.b - R1_AIM_U * U_LINE) / res.sens_est)
    assert X20 + part.b_at(ic_est) < 0


# ---------------------------------------------------------------- verification

def _unverified(part):
    res = trim(part.read, part="ver", verify=False)
    assert not res.verified and res.readings[-1].step == "r2"
    return res


def test_verify_accepts_good_readings_and_records_them():
    part = SyntheticPart(b_u=5.0)
    res = _unverified(part)
    v20, v10 = (part.read(p, res.slope, res.icpt) for p in law.TRIM_LEVELS_DBM)
    assert verify(res, v20, v10).verified
    assert [r.step for r in res.readings[-2:]] == ["verify", "verify"]
    assert max(abs(e) for e in res.verify_err_db) <= 0.5


def test_verify_refuses_a_clipped_root_stage():
    part = SyntheticPart(b_u=5.0)
    res = _unverified(part)
    with pytest.raises(TrimError, match="root stage clipped"):
        verify(res, 2e-3, part.read(-10, res.slope, res.icpt))


def test_verify_refuses_a_reading_outside_its_tolerance():
    part = SyntheticPart(b_u=5.0)
    res = _unverified(part)
    v20, v10 = (part.read(p, res.slope, res.icpt) * 10 ** (0.6 / 20) for p in law.TRIM_LEVELS_DBM)
    with pytest.raises(TrimError, match="law error .* dB at -20 dBm after trim"):
        verify(res, v20, v10)


def test_verify_refuses_a_law_that_fails_at_minus_25_with_readings_inside_tolerance():
    """-0.3 u of offset: both readings within 0.5 dB, but -25 dBm about -1.4 dB."""
    res = _unverified(SyntheticPart())
    s_t = law.s_target(G_CURV)
    v20, v10 = (law_out(p, s_t, -0.3 * U_LINE, G_CURV) for p in law.TRIM_LEVELS_DBM)
    assert all(abs(law_error_db(v, p)) <= 0.5 for v, p in ((v20, -20), (v10, -10)))
    with pytest.raises(TrimError, match="fitted law .* at -25 dBm after trim"):
        verify(res, v20, v10)


class KinkedDac(SyntheticPart):
    """A part whose intercept DAC steps `factor` times harder above code `knee`, where round 1
    measures its sensitivity."""

    def __init__(self, knee, factor, **kw):
        super().__init__(**kw)
        self.knee, self.factor = knee, factor

    def b_at(self, icpt_code):
        below = min(icpt_code, self.knee) - ICPT_MID
        above = max(icpt_code - self.knee, 0)
        return self.b + (below + self.factor * above) * self.delta


def test_round_2_intercept_from_round_1_sensitivity_not_the_secant():
    """20 % more sensitivity above code 900: round 2 lands 5.1 u high, and its correction uses
    round 1's measured sensitivity (code 525), not the secant through round 1 (code 514)."""
    part = KinkedDac(900, 1.2)
    res = trim(part.read, part="kink", verify=False)
    r1, r2 = res.rounds
    assert res.sens_meas == pytest.approx(1.2 * part.delta, rel=1e-6)
    assert (r2.icpt, round(r2.b_u, 2)) == (589, 5.10)
    secant = (r1.b - r2.b) / (r1.icpt - r2.icpt)
    from_meas = round(r2.icpt - r2.b / res.sens_meas)
    from_secant = round(r2.icpt - r2.b / secant)
    assert (from_meas, from_secant) == (525, 514)
    assert abs(res.icpt - from_meas) <= 1


def test_verification_that_finds_the_law_off_takes_round_3_from_its_readings():
    """The kinked part of the test above: at 524 it reads +0.79 u, verification refuses the law,
    and those readings become round 3, which lands on 514 (+0.13 u) and is verified."""
    part = KinkedDac(900, 1.2)
    rec = Recorder(part.read)
    res = trim(rec, part="kink")
    assert res.verified and res.third_round == "taken"
    assert [(r.name, r.icpt) for r in res.rounds] == [("r1", 959), ("r2", 589), ("r3", 524)]
    assert res.rounds[2].b_u == pytest.approx(part.b_at(524) / U_LINE, rel=1e-6)
    assert res.icpt == 514 and part.b_at(res.icpt) / U_LINE == pytest.approx(0.132, abs=0.001)
    assert [r.step for r in res.readings] == ["r1", "r1", "sens", "r2", "r2", "r3", "r3",
                                              "verify", "verify"]
    assert [(r.p_dbm, r.slope, r.icpt) for r in res.readings] == rec.calls
    assert max(abs(e) for e in law_errors(part, res)) <= 1.0


def _at_codes(part, res, gain_db=0.0):
    return [part.read(p, res.slope, res.icpt) * 10 ** (gain_db / 20) for p in law.TRIM_LEVELS_DBM]


def test_follow_hands_round_3_to_the_caller_and_verify_closes_it():
    part = KinkedDac(900, 1.2)
    res = trim(part.read, part="kink", verify=False)
    assert res.third_round == "allowed" and (res.slope, res.icpt) == (34, 524)
    assert follow(res, *_at_codes(part, res), law.ceiling(1.2)) is res
    assert not res.verified and res.third_round == "taken" and res.icpt == 514
    verify(res, *_at_codes(part, res), law.ceiling(1.2))
    assert res.verified
    assert res == trim(part.read, part="kink")


def test_follow_verifies_a_part_that_needs_no_third_round():
    part = SyntheticPart(b_u=5.0)
    res = trim(part.read, part="good", verify=False)
    codes = (res.slope, res.icpt)
    assert follow(res, *_at_codes(part, res)).verified
    assert res.third_round == "not needed" and (res.slope, res.icpt) == codes
    assert [r.step for r in res.readings[-2:]] == ["verify", "verify"] and len(res.rounds) == 2


def test_follow_takes_no_fourth_round():
    part = KinkedDac(900, 1.2)
    res = trim(part.read, part="kink", verify=False)
    follow(res, *_at_codes(part, res))
    with pytest.raises(TrimError, match="law error [+]0.93 dB at -20 dBm after trim") as info:
        follow(res, *_at_codes(part, res, gain_db=0.6))
    assert info.value.result is res and len(res.rounds) == 3 and res.icpt == 514


def test_follow_refuses_where_the_third_round_is_off():
    part = KinkedDac(900, 1.2)
    res = trim(part.read, part="kink", verify=False, third_round=False)
    with pytest.raises(TrimError, match="law error [+]1.13 dB at -20 dBm after trim"):
        follow(res, *_at_codes(part, res))
    assert res.third_round == "off" and len(res.rounds) == 2


@pytest.mark.parametrize("bad, match", [((None, 0.3), "verification reading at -20 dBm did not settle"),
                                        ((0.09, None), "verification reading at -10 dBm did not settle"),
                                        ((0.09, math.nan), "verification reading at -10 dBm is nan"),
                                        ((2e-3, 0.28), "root stage clipped at -20 dBm (verify)")])
def test_a_bad_verification_reading_is_refused_and_takes_no_round(bad, match):
    for check in (follow, verify):
        res = trim(SyntheticPart(b_u=5.0).read, part="P8", verify=False)
        with pytest.raises(TrimError) as info:
            check(res, *bad)
        assert info.value.reason == match and "P8" in str(info.value)
        assert info.value.result is res and not res.verified
        assert res.third_round == "allowed" and len(res.rounds) == 2


def test_an_unsettled_verification_reading_stops_the_whole_trim():
    part = SyntheticPart(b_u=5.0)
    calls = []

    def read(p, n, ic):
        calls.append(p)
        return None if len(calls) == 7 else part.read(p, n, ic)

    refusal(read, "verification reading at -10 dBm did not settle")


def test_round_3_that_keeps_the_codes_refuses_at_once(monkeypatch):
    """With ten times the guard band, every step of an exact part fails on the guard alone:
    round 3 finds the same codes, so the part is refused without reading them again."""
    monkeypatch.setattr(routine, "GUARD_SIGMAS", 20.0)
    part = SyntheticPart()
    rec = Recorder(part.read)
    err = refusal(rec, "fitted law")
    assert "round 3 keeps these codes" in err.detail and len(rec.calls) == 7
    assert err.result.third_round == "taken"


def test_third_round_is_not_taken_where_verification_passes():
    res = trim(SyntheticPart(b_u=-11.0).read, part="r3")
    assert res.third_round == "not needed" and len(res.rounds) == 2


# ---------------------------------------------------------------- guard band

def test_the_guard_band_is_two_sigma_of_the_stated_reading_error():
    """0.3 mV rms and a 0.88 mV LSB on an exact part at the target: 0.26 dB at -25 dBm, 0.03 dB
    at -5 dBm."""
    s_t = law.s_target(G_CURV)
    v20, v10 = (law_out(p, s_t, 0.0, G_CURV) for p in law.TRIM_LEVELS_DBM)
    guard = routine._guard_db(v20, v10, s_t, 0.0, G_CURV)
    assert guard[0] == pytest.approx(0.262, abs=0.002)
    assert guard[-1] == pytest.approx(0.026, abs=0.002)


@pytest.mark.parametrize("b_u, accepted, guard_sigmas", [(-0.160, True, 2.0), (-0.206, False, 2.0),
                                                         (-0.206, True, 0.0)])
def test_verification_holds_the_law_inside_its_guard_band(b_u, accepted, guard_sigmas, monkeypatch):
    """-0.60 dB at -25 dBm passes with the guard; -0.85 dB only passes without it."""
    monkeypatch.setattr(routine, "GUARD_SIGMAS", guard_sigmas)
    res = _unverified(SyntheticPart())
    s_t = law.s_target(G_CURV)
    v20, v10 = (law_out(p, s_t, b_u * U_LINE, G_CURV) for p in law.TRIM_LEVELS_DBM)
    if accepted:
        assert verify(res, v20, v10).verified
        return
    with pytest.raises(TrimError, match="fitted law -0.85 dB at -25 dBm after trim") as info:
        verify(res, v20, v10)
    assert "guard band 0.32 dB" in info.value.detail


# ---------------------------------------------------------------- bad inputs: each a TrimError

def test_a_reading_that_is_zero_is_refused():
    part = SyntheticPart(b_u=-45.0, floor=0.0)          # beyond the pre-offset: -20 dBm reads 0 V
    refusal(part.read, "reading at -20 dBm is not positive")


def test_a_negative_reading_is_refused():
    refusal(lambda p, n, ic: -0.1, "reading at -20 dBm is not positive")


def test_a_nan_reading_is_refused():
    part = SyntheticPart()
    refusal(lambda p, n, ic: float("nan") if p == -10 else part.read(p, n, ic),
            "reading at -10 dBm is nan")


@pytest.mark.parametrize("value", ["0.05", b"0.05", True, [0.05], object()])
def test_a_reading_that_is_not_a_number_is_refused(value):
    err = refusal(lambda p, n, ic: value, "reading at -20 dBm is not a number")
    assert err.result.readings[0].volts is value


def test_a_reading_that_is_none_did_not_settle():
    refusal(lambda p, n, ic: None, "reading at -20 dBm did not settle")


def test_numpy_and_integer_readings_count():
    part = SyntheticPart(b_u=5.0)
    exact = trim(part.read, part="np")
    as_numpy = trim(lambda p, n, ic: np.float32(part.read(p, n, ic)), part="np")
    assert as_numpy.verified and (as_numpy.slope, as_numpy.icpt) == (exact.slope, exact.icpt)
    with pytest.raises(TrimError, match="V10 <= V20"):
        trim(lambda p, n, ic: 1, part="int")


def test_read_many_returning_too_few_readings_is_refused():
    refusal(None, "2 readings returned for 3 requested", read_many=lambda reqs: [0.1, 0.2])


def test_v10_not_above_v20_is_refused():
    refusal(lambda p, n, ic: 0.2, "V10 <= V20")


def test_a_clipped_round_1_reading_is_refused():
    refusal(SyntheticPart(b_u=-45.0).read, "root stage clipped at -20 dBm (r1)")


@pytest.mark.parametrize("b_u", [6 * SIGMA_U, pytest.param(-4.2 * SIGMA_U, marks=pytest.mark.xfail(
    strict=False, reason="listed miss: with the measured K_IC the pre-offset is about 30 u, so a -42 u part clips"
    " in round 1 and is refused for that before an intercept code is computed"))])
def test_an_offset_beyond_the_intercept_range_is_refused_naming_the_code(b_u):
    part = SyntheticPart(b_u=b_u)
    code = round(ICPT_MID - b_u * U_LINE / part.delta)           # the zero-offset code, out of range
    assert code not in ICPT_CODES
    refusal(Recorder(part.read), f"intercept code {code} out of range 0..1023")


def test_an_intercept_dac_that_does_not_move_is_refused():
    part = SyntheticPart(b_u=5.0)
    refusal(lambda p, n, ic: part.read(p, n, ICPT_MID + 500), "intercept sensitivity can't be right")


def test_a_refusal_carries_what_was_read():
    with pytest.raises(TrimError) as info:
        trim(lambda p, n, ic: 0.2, part="P9")
    assert info.value.part == "P9"
    assert [r.p_dbm for r in info.value.result.readings] == [-20, -10, -20]


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 85.0])
def test_b_aim_lands_the_fitted_intercept_where_it_is_aimed(temp_c):
    """trim(b_aim_u=...) aims the fitted offset at +b_aim (the chain's low-end deficit at the trim
    temperature, law.b_aim_u) and judges the law with b - b_aim: on a part whose low end reads that
    much low, modelled here as an exact part with offset -b_aim seen only below -20 dBm, -25 dBm
    lands near 0 dB."""
    aim = law.b_aim_u(temp_c)
    part = SyntheticPart(b_u=3.0)
    res = trim(part.read, part="aim", b_aim_u=aim)
    assert res.verified
    assert res.b_final / U_LINE == pytest.approx(aim, abs=0.1)
    low = law_out(-25, res.s_final, res.b_final - aim * U_LINE, res.g)
    assert abs(law_error_db(low, -25)) < 0.3


# ---------------------------------------------------------------- compression on the RF term only

@pytest.mark.parametrize("b_r1_u", [0.3, 50.0, 100.0])
def test_round_2_slope_from_its_own_s_on_a_compressed_part(b_r1_u):
    """The fit carries g on the RF term only, so round 1's large offset biases neither S nor b:
    round 2 lands on the nearest slope code and the law sits within the quantisation residues."""
    k_ic = 1.9 * K_IC
    delta_u = SyntheticPart(s32=3.3, k_ic=k_ic).delta / U_LINE
    part = SyntheticPart(s32=3.3, b_u=b_r1_u - law.IC_PRE * delta_u, k_ic=k_ic, g=G_CURV)
    res = trim(part.read, part="dr24")
    assert res.rounds[0].b_u == pytest.approx(b_r1_u, abs=0.2)
    assert res.rounds[0].s == pytest.approx(part.s(law.R1_SLOPE), rel=1e-9)
    assert res.rounds[1].s == pytest.approx(part.s(res.rounds[1].slope), rel=1e-9)
    ideal = law.slope_code_for(part.s32, 32, law.s_target(G_CURV))
    assert abs(res.slope - ideal) <= 1
    # a coarse intercept DAC (0.10 u a code) leaves up to 0.21 dB at -25 dBm from half a step
    assert max(abs(e) for e in law_errors(part, res)) <= 0.65


# ---------------------------------------------------------------- out's ceiling

def test_round_1_stays_under_the_ceiling_for_the_highest_part_at_low_supply():
    """The highest S the slope DAC can still trim and +4 sigma of offset, at 1.08 V: round 1's
    largest reading keeps R1_HEADROOM_V under out's ceiling."""
    part = SyntheticPart(s32=law.s_target(G_CURV) / law.slope_gain(0), b_u=4 * SIGMA_U)
    rec = Recorder(part.read)
    try:
        trim(rec, part="high", ceiling_v=law.ceiling(1.08), verify=False)
    except TrimError as err:
        assert "ceiling" not in err.reason          # refused later, for the intercept's reach
    r1 = [part.read(*c) for c in rec.calls[:3]]
    assert max(r1) <= law.ceiling(1.08) - law.R1_HEADROOM_V


def test_a_reading_at_the_ceiling_is_refused():
    part = SyntheticPart(s32=law.s_target(G_CURV) / law.slope_gain(0), b_u=4 * SIGMA_U,
                         ceiling=0.40)
    refusal(part.read, "at out's ceiling", ceiling_v=0.40)


# ---------------------------------------------------------------- readings side by side

def test_a_round_is_read_side_by_side_and_recorded_in_order():
    part = SyntheticPart(b_u=-5.0)
    batches = []

    def many(requests):
        batches.append(list(requests))
        return [part.read(*r) for r in requests]

    res = trim(None, part="many", read_many=many)
    assert [len(b) for b in batches] == [3, 2, 2]
    assert [r.step for r in res.readings] == ["r1", "r1", "sens", "r2", "r2", "verify", "verify"]
    assert [(r.p_dbm, r.slope, r.icpt) for r in res.readings] == [c for b in batches for c in b]
    assert res == trim(part.read, part="many")


def test_round_1_codes_alone_land_near_the_two_round_codes():
    part = SyntheticPart(b_u=7.0)
    one = trim(part.read, part="one", rounds=1)
    two = trim(part.read, part="two")
    assert len(one.rounds) == 1 and not one.verified
    assert abs(one.slope - two.slope) <= 1 and abs(one.icpt - two.icpt) <= 3
    assert max(abs(e) for e in law_errors(part, one)) <= TOL_EXACT_DB
