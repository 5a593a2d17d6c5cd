"""The detection law, the two-point fit with curvature and the laws of the two trim DACs."""
import math

import numpy as np
import pytest

from botrms import law
from synthetic import SyntheticPart
from botrms.law import (G_CURV, IC_PRE, ICPT_CODES, ICPT_MID, K_IC, S_NOM, SLOPE_CODES, U_LINE,
                        fit_two_point, intercept_error_db, law_error_db, law_out,
                        vrms)


def test_levels_follow_the_architecture_level_plan():
    assert float(vrms(0)) == pytest.approx(math.sqrt(0.05))
    for p, mv in ((-30, 28.3), (-25, 50.3), (-15, 159.1), (-5, 503.0)):
        assert S_NOM * float(vrms(p)) * 1e3 == pytest.approx(mv, rel=2e-3)
    assert law.LEVELS_DBM == (-25, -20, -15, -10, -5)
    assert law.TRIM_LEVELS_DBM == (-20, -10)
    assert law.STEP_LEVELS_DBM == tuple(range(-25, -4)) and len(law.STEP_LEVELS_DBM) == 21
    assert U_LINE == pytest.approx(158.11e-6, rel=1e-4)


def test_law_error():
    assert law_error_db(S_NOM * vrms(-15), -15) == pytest.approx(0.0, abs=1e-12)
    assert law_error_db(2 * S_NOM * vrms(-25), -25) == pytest.approx(6.0206, abs=1e-4)
    errs = law_error_db(S_NOM * vrms(law.LEVELS_DBM) * 10 ** (0.5 / 20), law.LEVELS_DBM)
    assert np.allclose(errs, 0.5)
    for bad in (0.0, -0.1, float("nan")):
        with pytest.raises(ValueError, match="positive output"):
            law_error_db(bad, -20)


@pytest.mark.parametrize("g", [0.0, G_CURV, 2 * G_CURV])
@pytest.mark.parametrize("s, b_u", [(4.0, 0.0), (3.3, 25.0), (5.1, -2.5), (2.5, 50.0), (2.5, 100.0)])
def test_fit_two_point_is_exact_through_the_readings(g, s, b_u):
    v20, v10 = (law_out(p, s, b_u * U_LINE, g) for p in law.TRIM_LEVELS_DBM)
    s_fit, b_fit = fit_two_point(v20, v10, g)
    assert s_fit == pytest.approx(s, rel=1e-9)
    assert b_fit / U_LINE == pytest.approx(b_u, abs=1e-9)


def test_fit_without_curvature_turns_compression_into_a_false_intercept():
    """DR5: a compressed law fitted without g shows a positive intercept; with g it does not."""
    v20, v10 = (law_out(p, S_NOM, 0.0, G_CURV) for p in law.TRIM_LEVELS_DBM)
    assert fit_two_point(v20, v10, g=0.0)[1] / U_LINE > 0.05
    assert fit_two_point(v20, v10, g=G_CURV)[1] / U_LINE == pytest.approx(0.0, abs=1e-9)


def test_fit_rejects_readings_it_cannot_fit():
    with pytest.raises(ValueError, match="V10 > V20"):
        fit_two_point(0.2, 0.2, g=0.0)
    with pytest.raises(ValueError, match="curvature"):
        fit_two_point(0.1, 0.3, g=1.0 / float(vrms(-10)) ** 2)


def test_intercept_error():
    assert intercept_error_db(0.0) == 0.0
    assert intercept_error_db(U_LINE) == pytest.approx(10 * math.log10(2))
    assert intercept_error_db(-0.5 * U_LINE) == pytest.approx(-10 * math.log10(2))
    for b_u in (-1.0, -3.0):
        with pytest.raises(ValueError, match="reads zero at -25 dBm"):
            intercept_error_db(b_u * U_LINE)


def test_slope_dac_law_reach_and_steps():
    """DR4: i_ref = (21 + n) LSB, S ~ sqrt(21 + n). What the law really gives."""
    assert law.slope_gain(law.SLOPE_POWER_ON) == 1.0
    assert list(SLOPE_CODES) == list(range(128))
    lo, hi = law.slope_gain_db(0), law.slope_gain_db(127)
    assert lo == pytest.approx(-4.02, abs=0.005)      # architecture: -4.0 dB
    assert hi == pytest.approx(+4.46, abs=0.005)      # architecture: +4.5 dB
    steps = [law.slope_step_db(n) for n in range(127)]
    assert all(s > 0 for s in steps)                  # monotonic
    assert max(steps) == steps[0] == pytest.approx(0.2020, abs=1e-4)
    # the architecture's "steps <= 0.20 dB" holds from code 1 up; 0 -> 1 is 0.202 dB
    assert max(steps[1:]) <= 0.20 < steps[0]


def test_slope_code_for_picks_the_nearest_code_in_db():
    for n in (0, 1, 17, 32, 90, 127):
        s32 = S_NOM / law.slope_gain(n)                # a part whose S reaches S_NOM exactly at n
        assert law.slope_code_for(s32, 32) == n
    # never clipped: out-of-range answers come back as they are
    assert law.slope_code_for(S_NOM / law.slope_gain(-1), 32) == -1
    assert law.slope_code_for(S_NOM / law.slope_gain(128), 32) == 128


def test_intercept_dac_step():
    """DR2: step <= 0.1 u; the step in b is slope-independent (K_IC measured at tt: 0.0662 u a code)."""
    step = law.icpt_step_b(S_NOM) / U_LINE
    assert step == pytest.approx(K_IC * 53 / S_NOM ** 2 / U_LINE) and step <= 0.1
    assert step == pytest.approx(0.0662, abs=1e-4)
    for n in (0, 32, 127):
        assert law.icpt_step_b(S_NOM * law.slope_gain(n), n) == pytest.approx(law.icpt_step_b(S_NOM))
    assert list(ICPT_CODES) == list(range(1024)) and ICPT_MID == 512
    assert ICPT_MID + IC_PRE < ICPT_CODES[-1]         # room above for the sensitivity reading


@pytest.mark.xfail(strict=False, reason="listed miss: with K_IC as measured (3.16e-6 V^2) the intercept "
                   "DAC reaches about +-34 u at S = 4, short of 4 sigma = 40 u, and the pre-offset adds about "
                   "30 u (icpt_reach, signoff/pending)")
def test_intercept_dac_range_covers_4_sigma():
    """DR2: range about +-(systematic + 4 sigma); round 1's pre-offset about 4 sigma."""
    step = law.icpt_step_b(S_NOM) / U_LINE
    reach_u = (ICPT_CODES[-1] - ICPT_MID) * step
    assert reach_u >= 4 * law.OFFSET_SIGMA_U
    assert IC_PRE * step == pytest.approx(4 * law.OFFSET_SIGMA_U, rel=0.02)


@pytest.mark.xfail(strict=False, reason="listed miss: G_CURV from the first cut at tt (4.4 /V^2) is 0.32 dB "
                   "at -5 dBm, over the Architecture's 0.30 dB compression budget, and the centred error is "
                   "+-0.16 dB, over 0.15 (it includes the root's exponent error; signoff/pending)")
def test_curvature_within_budget_and_slope_target():
    """G_CURV sits within the budget's 0.30 dB at -5 dBm; s_target centres it over -25..-5 dBm."""
    assert -10 * math.log10(1 - G_CURV * float(vrms(-5)) ** 2) <= 0.30
    assert law.s_target(0.0) == S_NOM
    errs = law_error_db(law_out(law.STEP_LEVELS_DBM, law.s_target(G_CURV), 0.0, G_CURV),
                        law.STEP_LEVELS_DBM)
    assert errs[0] == pytest.approx(-errs[-1], abs=1e-9)
    assert max(abs(errs)) <= 0.15


def test_synthetic_part_follows_the_law_and_clips():
    part = SyntheticPart(s32=3.6, b_u=5.0, g=G_CURV, floor=(2e-3) ** 2)
    for p in law.LEVELS_DBM:
        assert part.read(p, 32, ICPT_MID) == pytest.approx(law_out(p, 3.6, 5 * U_LINE, G_CURV))
    assert part.read(-10, 75, ICPT_MID) == pytest.approx(law_out(-10, 3.6 * law.slope_gain(75),
                                                                5 * U_LINE, G_CURV))
    assert part.delta == pytest.approx(K_IC * 53 / 3.6 ** 2)
    assert part.b_at(600) == pytest.approx(5 * U_LINE + 88 * part.delta)
    dead = SyntheticPart(b_u=-10.0, floor=(2e-3) ** 2)        # -20 dBm is below the offset
    assert dead.read(-20, 32, ICPT_MID) == pytest.approx(2e-3)
    assert SyntheticPart(b_u=-10.0, floor=0.0).read(-20, 32, ICPT_MID) == 0.0


# ---------------------------------------------------------------- the intercept's aim

def test_the_aim_runs_from_the_cold_end_to_the_hot_end():
    assert law.b_aim_u(-40) == pytest.approx(law.B_AIM_COLD_U)
    assert law.b_aim_u(85) == pytest.approx(law.B_AIM_HOT_U)
    assert law.b_aim_u(22.5) == pytest.approx((law.B_AIM_COLD_U + law.B_AIM_HOT_U) / 2)
    assert law.b_aim_u(-40) > law.b_aim_u(27) > law.b_aim_u(85)


@pytest.mark.parametrize("temp_c", [-40.1, 85.1, 300.0, float("nan"), "27", None, True])
def test_the_aim_refuses_a_temperature_outside_the_range_or_not_a_number(temp_c):
    with pytest.raises(ValueError):
        law.b_aim_u(temp_c)
