import pytest

from galder.verify import libcompare
from galder.views import libread

CELL = """library (galder_tt_025C_1v80) {{
  cell (INVX1) {{
    leakage_power () {{ value : {leak}; when : "A"; }}
    pin (A) {{ direction : input; capacitance : {cap}; }}
    pin (Y) {{
      direction : output;
      timing () {{
        related_pin : "A";
        cell_rise (delay_template) {{ index_1 ("0.01, 1.5"); index_2 ("0.0005, 0.18"); values ("{rise}", "0.2, 0.3"); }}
      }}
      internal_power () {{
        related_pin : "A";
        rise_power (energy_template) {{ index_1 ("0.01, 1.5"); index_2 ("0.0005, 0.18"); values ("{energy}", "0.02, -0.001"); }}
      }}
    }}
  }}
}}
"""
BASE = {"leak": 0.5, "cap": 0.002, "rise": "0.1, 0.2", "energy": "0.01, 0.02"}


def library(tmp_path, name, **changes):
    path = tmp_path / f"{name}.lib"
    path.write_text(CELL.format(**{**BASE, **changes}))
    return libread.read(path)


def worst(tmp_path, **changes):
    return libcompare.worst(libcompare.compare(library(tmp_path, "one"), library(tmp_path, "two", **changes), "INVX1"))


def test_equal_characterisations_are_0_apart(tmp_path):
    assert worst(tmp_path).share == 0


@pytest.mark.parametrize("second, within", [(0.1995, True), (0.2021, False), (0.19795, False)])
def test_delay_just_either_side_of_1_percent(tmp_path, second, within):
    found = worst(tmp_path, rise=f"0.1, {second}")
    assert (found.share <= libcompare.SHARE) == within
    assert found.entry == "[0, 1]" and "cell_rise" in found.where


@pytest.mark.parametrize("second, share", [(0.1004, 0.0), (0.1006, 0.0006 / 0.1006)])
def test_delays_within_half_a_picosecond_count_as_equal(tmp_path, second, share):
    assert worst(tmp_path, rise=f"{second}, 0.2").share == pytest.approx(share)


def test_energy_is_judged_against_its_table_s_largest_entry(tmp_path):
    # the entry near zero moves by a third of itself, but by 0.9 % of the table's largest entry
    found = worst(tmp_path, energy="0.01, 0.02")
    assert found.share == 0
    found = libcompare.worst(libcompare.compare(library(tmp_path, "one", energy="0.0003, 0.02"),
                                                library(tmp_path, "two", energy="0.00048, 0.02"), "INVX1"))
    assert found.share == pytest.approx(0.00018 / 0.02) and found.share <= libcompare.SHARE


@pytest.mark.parametrize("changes, entry", [({"cap": 0.00203}, "capacitance"), ({"leak": 0.506}, "value")])
def test_capacitance_and_leakage_are_compared(tmp_path, changes, entry):
    found = worst(tmp_path, **changes)
    assert found.entry == entry and found.share > libcompare.SHARE


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_the_furthest_in_both_orders(tmp_path, order):
    differences = libcompare.compare(library(tmp_path, "one"), library(tmp_path, "two", rise="0.102, 0.2", leak=0.52),
                                     "INVX1")
    if order:
        differences.reverse()
    assert libcompare.worst(differences).entry == "value"


def test_a_table_in_one_only_fails(tmp_path):
    second = tmp_path / "two.lib"
    second.write_text(CELL.format(**BASE).replace("rise_power", "fall_power"))
    with pytest.raises(libread.LibertyReadError, match="in one characterisation only"):
        libcompare.compare(library(tmp_path, "one"), libread.read(second), "INVX1")


def test_garbled_values_fail(tmp_path):
    with pytest.raises(libread.LibertyReadError, match="cannot read the values"):
        libcompare.compare(library(tmp_path, "one"), library(tmp_path, "two", rise="0.1, x"), "INVX1")


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(libread.LibertyReadError, match="no cell NAND2X1"):
        libcompare.compare(library(tmp_path, "one"), library(tmp_path, "two"), "NAND2X1")


def test_nothing_compared_fails():
    with pytest.raises(ValueError, match="nothing was compared"):
        libcompare.worst([])


def test_main_exits_1_past_the_share(tmp_path, capsys):
    library(tmp_path, "one")
    library(tmp_path, "two", rise="0.1, 0.21")
    assert libcompare.main([str(tmp_path / "one.lib"), str(tmp_path / "two.lib"), "INVX1"]) == 1
    assert "past 1%" in capsys.readouterr().out
    assert libcompare.main([str(tmp_path / "one.lib"), str(tmp_path / "one.lib"), "INVX1"]) == 0


BOTH = CELL.replace('''rise_power (energy_template) {{ index_1 ("0.01, 1.5"); index_2 ("0.0005, 0.18"); values ("{energy}", "0.02, -0.001"); }}''',
                    '''rise_power (energy_template) {{ index_1 ("0.01, 1.5"); index_2 ("0.0005, 0.18"); values ("{energy}", "0.02, -0.001"); }}
        fall_power (energy_template) {{ index_1 ("0.01, 1.5"); index_2 ("0.0005, 0.18"); values ("{fall}", "0.001, 0.002"); }}''')


def cycle_library(tmp_path, name, **changes):
    path = tmp_path / f"{name}.lib"
    path.write_text(BOTH.format(**{**BASE, "fall": "-0.0004, 0.0005", **changes}))
    return libread.read(path)


@pytest.mark.parametrize("fall, within", [("-0.0005, 0.0005", True), ("-0.0004, 0.00073", False)])
def test_rise_and_fall_energy_are_judged_as_one_cycle(tmp_path, fall, within):
    # the first fall entry moves by a quarter of itself, 0.5 % of the largest cycle; the second by 1.04 %
    found = libcompare.worst(libcompare.compare(cycle_library(tmp_path, "one"),
                                                cycle_library(tmp_path, "two", fall=fall), "INVX1"))
    assert "cycle_power" in found.where
    assert (found.share <= libcompare.SHARE) == within


def test_rise_and_fall_energy_of_different_sizes_fail(tmp_path):
    path = tmp_path / "odd.lib"
    path.write_text(BOTH.format(**{**BASE, "fall": "-0.0004"}).replace('"0.001, 0.002"', '"0.001"'))
    with pytest.raises(libread.LibertyReadError):
        libcompare.compare(libread.read(path), libread.read(path), "INVX1")
