"""The model's composition on block transfers with known answers (no simulation)."""
import math

import numpy as np
import pytest
from scipy import interpolate

from botrms import law, model


def composed_part(gain=1.0, droop=1.0, k_rf=1.0, vms0=0.0, offset_a=0.0):
    """A Model whose blocks are set by hand: F = gain * delta^2, I_ota = 1 uA/V from 5 uA,
    root out = sqrt(0.1 V^2/uA * (i - 5 uA)) at every slope code."""
    m = model.Model.__new__(model.Model)
    delta = np.linspace(-0.4, 0.4, 161)
    m.core_f = interpolate.CubicSpline(delta, gain * delta ** 2)
    m.gate_range = (-0.4, 0.4)
    m.gate_per_line, m.droop, m.k_rf, m.vms0 = 1.0, droop, k_rf, vms0
    v = np.linspace(-0.2, 0.9, 111)
    m.ota_i = interpolate.CubicSpline(v, 5e-6 + 1e-6 * v)
    m.ms_range = (-0.2, 0.9)
    m.dac = {law.ICPT_MID: 0.0, law.ICPT_MID + 100: offset_a}
    i_in = np.linspace(5e-6, 6e-6, 101)
    m.root = {n: (i_in, np.sqrt(0.1 * (i_in - 5e-6) * 1e6)) for n in (0, 32)}
    return m


def test_the_ms_signal_of_a_square_law_is_half_the_squared_amplitude():
    m = composed_part(gain=2.0, droop=0.5)
    a = math.sqrt(2) * float(law.vrms(-10)) * 0.5
    assert m.ms_composed(-10) == pytest.approx(2.0 * a * a / 2, rel=1e-6)


def test_k_rf_and_the_offset_scale_and_shift_v_ms():
    m = composed_part(k_rf=0.7, vms0=0.01)
    assert m.v_ms(-15) == pytest.approx(0.01 + 0.7 * m.ms_composed(-15), rel=1e-9)
    assert m.v_ms(-15) != pytest.approx(m.v_ms(-20))


def test_a_gate_swing_beyond_the_sweep_is_out_of_range():
    m = composed_part(droop=40.0)
    with pytest.raises(model.OutOfRange):
        m.ms_composed(-5)


def test_the_root_is_read_through_its_squared_output():
    m = composed_part(gain=1.0)
    i = m.i_sig(-15, law.ICPT_MID)
    expected = math.sqrt(0.1 * (i - 5e-6) * 1e6)
    assert m.out(-15, 32, law.ICPT_MID) == pytest.approx(expected, rel=1e-6)


def test_the_intercept_code_adds_its_measured_current():
    m = composed_part(offset_a=0.2e-6)
    low, high = m.i_sig(-20, law.ICPT_MID), m.i_sig(-20, law.ICPT_MID + 100)
    assert high - low == pytest.approx(0.2e-6, rel=1e-9)


def test_a_root_input_below_its_sweep_is_out_of_range():
    m = composed_part(offset_a=-0.5e-6)
    with pytest.raises(model.OutOfRange):
        m.out(-25, 32, law.ICPT_MID + 100)


def test_a_missing_or_short_table_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.Model._table(tmp_path, "absent.txt", 2)
    (tmp_path / "short.txt").write_text("0 1\n1 2\n")
    with pytest.raises(model.ModelError):
        model.Model._table(tmp_path, "short.txt", 2)
