import pytest

from botrms import bench


def test_reading_length_at_an_entry_between_entries_and_for_the_trim(monkeypatch):
    monkeypatch.setitem(bench.T_READ_US, "cornerx", {-30: 2.5, -25: 1.4, -20: 1.1, -15: 1.2, -10: 1.3, -5: 1.45})
    assert bench.read_time(-25, "cornerx") == pytest.approx(1.4e-6)
    assert bench.read_time(-22.5, "cornerx") == pytest.approx(1.4e-6)     # the longer neighbour
    assert bench.read_time(-17.5, "cornerx") == pytest.approx(1.2e-6)
    assert bench.read_time(0, "cornerx") == pytest.approx(1.45e-6)
    monkeypatch.setenv("SIGNOFF_CORNER", "cornerx")
    assert bench.trim_read_time() == pytest.approx(1.3e-6)


def test_reading_length_refuses_an_unknown_corner_a_level_below_the_table_and_a_long_entry(monkeypatch):
    with pytest.raises(bench.BenchError, match="no reading length for corner"):
        bench.read_time(-20, "nocorner")
    with pytest.raises(bench.BenchError, match="table starts"):
        bench.read_time(-35, "tt")
    monkeypatch.setitem(bench.T_READ_US, "cornery", {-25: 3.0})
    with pytest.raises(bench.BenchError, match="over 2.5 us"):
        bench.read_time(-25, "cornery")


def test_every_corner_has_a_length_at_every_transistor_level():
    from botrms import law
    for name, table in bench.T_READ_US.items():
        for p in (-30, *law.LEVELS_DBM):
            assert 0.1e-6 < bench.read_time(p, name) <= bench.T_READ_MAX
