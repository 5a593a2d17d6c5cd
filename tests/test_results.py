"""README's results table reads signoff's values.csv."""
import pytest

from botrms import results


def write(tmp_path, lines):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def test_corner_and_mismatch_rows_land_at_their_corner(tmp_path):
    write(tmp_path, ["tap_z,tt,1816.3,ohm,schematic",
                     'mismatch_yield,"ss_cold, mean of 40 samples",0.0,share,schematic',
                     "startup,ff_hot/sample 3,3.4,us,schematic"])
    found = results.values(tmp_path)
    assert found == {"tap_z": {"tt": 1816.3}, "mismatch_yield": {"ss_cold": 0.0},
                     "startup": {"ff_hot": 3.4}}


def test_a_row_at_another_supply_keeps_its_own_key_and_leaves_the_corner_alone(tmp_path):
    write(tmp_path, ["law_m25,ff_hot,0.63,dB,schematic",
                     "law_m25_lv,ff_hot vdd=1.08,1.02,dB,schematic",
                     "law_m25,ff_hot vdd=1.08,1.02,dB,schematic"])
    found = results.values(tmp_path)
    assert found["law_m25"]["ff_hot"] == 0.63
    assert found["law_m25"][("ff_hot", (("vdd", 1.08),))] == 1.02
    assert found["law_m25_lv"] == {("ff_hot", (("vdd", 1.08),)): 1.02}
    assert results.conditions({"vdd": 1.08}) == (("vdd", 1.08),)
    with pytest.raises(SystemExit):
        results.conditions({"vdd": [1.08, 1.32]})


def test_a_garbled_value_fails(tmp_path):
    write(tmp_path, ["tap_z,tt,n/a,ohm,schematic"])
    with pytest.raises(SystemExit):
        results.values(tmp_path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        results.values(tmp_path)
