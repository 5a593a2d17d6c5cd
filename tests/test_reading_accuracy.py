import dataclasses
import functools
import math

import numpy as np
import pytest

from botrms import law
from synthetic import SyntheticPart
from botrms.law import S_NOM, STEP_LEVELS_DBM, law_error_db
from botrms import trim as routine
from botrms.trim import TrimError, trim

VDD = 1.2
FULL_SCALE_V = law.ceiling(VDD)     # 0.9 V, out's ceiling
TOL_DB = 1.0

# the routine's part spread
U_SPREAD = (0.6, 1.6)               # u against tt, every corner (architecture, Level plan)
PART_SEED = 1
NOISE_SEED = 1000                   # part k reads with seed NOISE_SEED + k in every cell
SWEEP_PARTS = 500
SWEEP_NOISE_MV = (0.0, 0.2, 0.3, 0.5, 1.0, 2.0, 5.0)
SWEEP_BITS = (12, 10, 8)

# the accuracy the routine needs, from the sweep
NEED_NOISE_MV = 0.3
NEED_BITS = 10
NOISY_MV = 2.0
YIELD_MIN = 0.95


class ProductionReader:
    """out of a synthetic part as a tester reads it: noise first, then the ADC (bits=None: none)."""

    def __init__(self, part, noise_v=0.0, bits=None, seed=0, full_scale=FULL_SCALE_V):
        self.part, self.noise_v, self.bits = part, noise_v, bits
        self.rng = np.random.default_rng(seed)
        self.lsb = None if bits is None else full_scale / 2 ** bits

    def __call__(self, p_dbm, slope_code, icpt_code):
        volts = self.part.read(p_dbm, slope_code, icpt_code)
        volts += self.noise_v * self.rng.standard_normal()
        if self.lsb is None:
            return volts
        code = min(max(round(volts / self.lsb), 0), 2 ** self.bits - 1)
        return code * self.lsb


def true_errors(part, res):
    """Law error of the noiseless part at the final codes, every 1 dB step from -25 to -5 dBm."""
    volts = np.array([part.read(p, res.slope, res.icpt) for p in STEP_LEVELS_DBM])
    return law_error_db(volts, STEP_LEVELS_DBM)


def trim_as_read(part, noise_mv, bits, seed, name="part"):
    reader = ProductionReader(part, noise_mv * 1e-3, bits, seed)
    return trim(reader, part=name, ceiling_v=FULL_SCALE_V)


def draw_parts(count, seed=PART_SEED):
    """s32 log-uniform over the u spread (S goes as sqrt(u)), b normal with OFFSET_SIGMA_U."""
    rng = np.random.default_rng(seed)
    u_ratio = np.exp(rng.uniform(*np.log(U_SPREAD), count))
    offsets = rng.normal(0.0, law.OFFSET_SIGMA_U, count)
    return [SyntheticPart(s32=S_NOM * math.sqrt(r), b_u=b) for r, b in zip(u_ratio, offsets)]


@dataclasses.dataclass(frozen=True)
class Cell:
    parts: int
    yield_m25: float        # share within +-1 dB at -25 dBm, refused parts counted as failures
    yield_range: float      # share within +-1 dB at every step from -25 to -5 dBm
    refused: float          # share refused (TrimError)
    escaped: float          # share accepted but outside +-1 dB somewhere from -25 to -5 dBm


def yield_table(noise_mv=SWEEP_NOISE_MV, bits=SWEEP_BITS, count=SWEEP_PARTS, part_seed=PART_SEED,
                noise_seed=NOISE_SEED):
    """{(noise in mV rms, ADC bits): Cell} over `count` parts drawn with the routine's spread."""
    parts = draw_parts(count, part_seed)
    table = {}
    for resolution in bits:
        for noise in noise_mv:
            good_m25 = good_range = refused = escaped = 0
            for k, part in enumerate(parts):
                try:
                    res = trim_as_read(part, noise, resolution, noise_seed + k, name=f"sweep{k}")
                except TrimError:
                    refused += 1
                    continue
                errs = np.abs(true_errors(part, res))
                good_m25 += errs[0] <= TOL_DB
                good_range += errs.max() <= TOL_DB
                escaped += errs.max() > TOL_DB
            table[noise, resolution] = Cell(count, good_m25 / count, good_range / count,
                                            refused / count, escaped / count)
    return table


@functools.lru_cache(maxsize=None)
def sweep():
    return yield_table()


# ---------------------------------------------------------------- SINGLE PARTS

CASE_PARTS = {
    "nominal": dict(),
    "plus_1_sigma": dict(b_u=law.OFFSET_SIGMA_U),
    "minus_1_sigma": dict(b_u=-law.OFFSET_SIGMA_U),
    "low_u": dict(s32=S_NOM * math.sqrt(U_SPREAD[0])),
    "high_u": dict(s32=S_NOM * math.sqrt(U_SPREAD[1])),
}


@pytest.mark.parametrize("seed", [1, 2, 3])
@pytest.mark.parametrize("name", CASE_PARTS)
def test_a_part_read_at_the_needed_accuracy_trims_within_1_db(name, seed):
    part = SyntheticPart(**CASE_PARTS[name])
    res = trim_as_read(part, NEED_NOISE_MV, NEED_BITS, seed, name=name)
    assert res.verified
    assert max(abs(true_errors(part, res))) <= TOL_DB


@pytest.mark.parametrize("seed", [1, 2, 3])
@pytest.mark.parametrize("name", CASE_PARTS)
def test_a_part_read_at_half_a_millivolt_and_12_bits_trims_within_1_db(name, seed):
    part = SyntheticPart(**CASE_PARTS[name])
    res = trim_as_read(part, 0.5, 12, seed, name=name)
    assert res.verified
    assert abs(true_errors(part, res)[0]) <= TOL_DB
    assert max(abs(true_errors(part, res))) <= TOL_DB


@pytest.mark.parametrize("name", CASE_PARTS)
def test_a_part_read_by_an_8_bit_adc_is_refused_or_within_1_db(name):
    """A 3.5 mV LSB is 0.3 dB of the -20 dBm reading, so refusals are expected. A part shipped
    out of tolerance is not."""
    part = SyntheticPart(**CASE_PARTS[name])
    try:
        res = trim_as_read(part, 0.0, 8, 0, name=name)
    except TrimError:
        return
    assert max(abs(true_errors(part, res))) <= TOL_DB


def test_the_routine_states_the_needed_accuracy():
    assert routine.READ_NOISE_V == pytest.approx(NEED_NOISE_MV * 1e-3)
    assert routine.READ_LSB_V == pytest.approx(FULL_SCALE_V / 2 ** NEED_BITS, rel=0.01)


def test_quantisation_alone_changes_readings_by_at_most_half_an_lsb():
    part = SyntheticPart(b_u=3.0)
    reader = ProductionReader(part, bits=10)
    for p in law.TRIM_LEVELS_DBM:
        exact = part.read(p, 40, 600)
        assert abs(reader(p, 40, 600) - exact) <= reader.lsb / 2 + 1e-12


def test_noise_of_the_reader_has_the_stated_rms():
    part = SyntheticPart()
    reader = ProductionReader(part, noise_v=0.5e-3, seed=7)
    exact = part.read(-20, 32, 512)
    spread = np.std([reader(-20, 32, 512) - exact for _ in range(4000)])
    assert spread == pytest.approx(0.5e-3, rel=0.05)


# ---------------------------------------------------------------- MISSING OR GARBLED READINGS

class Garbled:
    """A noisy 12-bit reader whose reading number `index` (0 to 6, in the routine's order) is
    replaced by `value`."""

    def __init__(self, part, index, value):
        self.reader = ProductionReader(part, 0.2e-3, 12, 5)
        self.index, self.value, self.count = index, value, 0

    def __call__(self, p_dbm, slope_code, icpt_code):
        volts = self.reader(p_dbm, slope_code, icpt_code)
        self.count += 1
        return self.value if self.count - 1 == self.index else volts


STEPS = ["r1", "r1", "sens", "r2", "r2", "verify", "verify"]


@pytest.mark.parametrize("index", range(7), ids=[f"{step}{k}" for k, step in enumerate(STEPS)])
@pytest.mark.parametrize("value", [None, math.nan, "", "0.1a3", "OVERRANGE"],
                         ids=["none", "nan", "empty", "typo", "word"])
def test_a_missing_or_garbled_reading_is_refused(value, index):
    part = SyntheticPart(b_u=2.0)
    with pytest.raises(TrimError) as info:
        trim(Garbled(part, index, value), part="G1", ceiling_v=FULL_SCALE_V)
    assert info.value.part == "G1"
    expected = {None: "did not settle", "": "not a number", "0.1a3": "not a number",
                "OVERRANGE": "not a number"}.get(value, "is nan")
    assert expected in info.value.reason
    assert info.value.reason.startswith("verification" if index >= 5 else "reading")
    assert info.value.result.readings[index].volts is value


@pytest.mark.parametrize("index", [0, 5])
def test_a_reading_returned_as_text_is_refused(index):
    part = SyntheticPart(b_u=2.0)
    reader = ProductionReader(part, 0.2e-3, 12, 5)
    calls = []

    def as_text(p_dbm, slope_code, icpt_code):
        calls.append(p_dbm)
        volts = reader(p_dbm, slope_code, icpt_code)
        return f"{volts:.5f}" if len(calls) - 1 == index else volts

    with pytest.raises(TrimError, match="is not a number") as info:
        trim(as_text, part="G2", ceiling_v=FULL_SCALE_V)
    assert info.value.result.readings[index].volts == info.value.detail.split("'")[1]


# ---------------------------------------------------------------- YIELD AGAINST READING ACCURACY

def test_yield_is_high_at_the_needed_reading_accuracy():
    table = sweep()
    for noise in (n for n in SWEEP_NOISE_MV if n <= NEED_NOISE_MV):
        for bits in (b for b in SWEEP_BITS if b >= NEED_BITS):
            cell = table[noise, bits]
            assert cell.yield_m25 >= YIELD_MIN, (noise, bits, cell)
            assert cell.yield_range >= YIELD_MIN, (noise, bits, cell)


def test_yield_falls_at_a_noisy_reading():
    table = sweep()
    need = table[NEED_NOISE_MV, NEED_BITS]
    for bits in SWEEP_BITS:
        assert table[NOISY_MV, bits].yield_m25 <= 0.5, (bits, table[NOISY_MV, bits])
        assert table[NOISY_MV, bits].yield_m25 <= need.yield_m25 - 0.3
    assert table[0.0, 8].yield_m25 <= need.yield_m25 - 0.1        # a coarse ADC, no noise


def test_yield_only_falls_as_the_noise_grows():
    table = sweep()
    for bits in SWEEP_BITS:
        yields = [table[n, bits].yield_m25 for n in SWEEP_NOISE_MV]
        assert all(b <= a + 0.02 for a, b in zip(yields, yields[1:])), (bits, yields)


def test_parts_accepted_at_the_needed_accuracy_are_within_1_db():
    """Verification judges the law from its own two readings; at the needed accuracy it lets no
    more than 1 % of parts out of tolerance."""
    for (noise, bits), cell in sweep().items():
        if noise <= NEED_NOISE_MV and bits >= NEED_BITS:
            assert cell.escaped <= 0.01, (noise, bits, cell)


def test_parts_accepted_at_8_bits_are_within_1_db():
    for noise in (0.0, 0.2, 0.3):
        assert sweep()[noise, 8].escaped <= 0.01, (noise, sweep()[noise, 8])


# ---------------------------------------------------------------- COST OF THE GUARD BAND

def counts(noise_mv, bits, count=SWEEP_PARTS):
    """(refused, escaped, third rounds) over the sweep's parts at one reading accuracy."""
    refused = escaped = third = 0
    for k, part in enumerate(draw_parts(count)):
        try:
            res = trim_as_read(part, noise_mv, bits, NOISE_SEED + k, name=f"guard{k}")
        except TrimError as err:
            refused += 1
            third += err.result.third_round == "taken"
            continue
        third += res.third_round == "taken"
        escaped += max(abs(true_errors(part, res))) > TOL_DB
    return refused, escaped, third


@pytest.mark.parametrize("noise_mv, bits, with_guard, without_guard", [
    (NEED_NOISE_MV, NEED_BITS, (9, 0, 31), (9, 2, 13)),
    (0.0, 8, (117, 0, 198), (89, 4, 162)),
])
def test_cost_of_the_guard_band(noise_mv, bits, with_guard, without_guard, monkeypatch):
    """The figures beside trim.GUARD_SIGMAS: at the needed accuracy the guard refuses no more
    parts and lets none out beyond 1 dB (2 without it), at the price of 18 more third rounds."""
    assert counts(noise_mv, bits) == with_guard
    monkeypatch.setattr(routine, "GUARD_SIGMAS", 0.0)
    assert counts(noise_mv, bits) == without_guard


if __name__ == "__main__":
    table = sweep()
    print(f"{'noise (mV rms)':<16}" + "".join(f"{n:>7g}" for n in SWEEP_NOISE_MV))
    for bits in SWEEP_BITS:
        print(f"{f'{bits} bits':<16}" + "".join(f"{table[n, bits].yield_m25:7.3f}" for n in SWEEP_NOISE_MV))
