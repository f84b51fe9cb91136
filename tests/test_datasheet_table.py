"""Worst values and limits of the datasheet summary."""

import importlib.util
from collections import OrderedDict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Load the script as a module
spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "scripts" / "datasheet_table.py")
datasheet_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_table)


def values(pairs):
    return OrderedDict((where, (value, "dB", "schematic")) for where, value in pairs)


def test_worst_of_a_lower_limit_in_both_orders():
    limit = {"name": "gain", "min": 15}
    assert datasheet_table.worst(values([("tt", 19.5), ("ss_hot_high", 18.1)]), limit) == (18.1, "ss_hot_high")
    assert datasheet_table.worst(values([("ss_hot_high", 18.1), ("tt", 19.5)]), limit) == (18.1, "ss_hot_high")


def test_worst_of_an_upper_limit_in_both_orders():
    limit = {"name": "stress", "max": 2.0}
    assert datasheet_table.worst(values([("tt", 1.79), ("ss_cold_high", 1.84)]), limit) == (1.84, "ss_cold_high")
    assert datasheet_table.worst(values([("ss_cold_high", 1.84), ("tt", 1.79)]), limit) == (1.84, "ss_cold_high")


def test_worst_of_a_band_is_nearest_either_edge():
    limit = {"name": "agreement", "min": -0.5, "max": 0.5}
    pairs = [("tt", 0.06), ("ff_cold_low", -0.33), ("ss_cold_high", 0.2)]
    assert datasheet_table.worst(values(pairs), limit) == (-0.33, "ff_cold_low")
    assert datasheet_table.worst(values(pairs[::-1]), limit) == (-0.33, "ff_cold_low")


def test_a_value_outside_has_negative_margin():
    assert datasheet_table.margin(12.5, {"name": "p1db", "min": 12}) == pytest.approx(0.5)
    assert datasheet_table.margin(11.0, {"name": "p1db", "min": 12}) == pytest.approx(-1.0)
    assert datasheet_table.margin(-20.0, {"name": "imd3", "max": -30}) == pytest.approx(-10.0)


def test_row_without_a_limit_fails():
    with pytest.raises(SystemExit):
        datasheet_table.margin(1.0, {"name": "loose"})


def test_row_missing_from_the_configuration_fails():
    with pytest.raises(SystemExit):
        datasheet_table.summary_lines({"unknown": values([("tt", 1.0)])}, {}, "x", "y")


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "broken.toml"
    config.write_text("[[spec]\nname = ")
    with pytest.raises(SystemExit):
        datasheet_table.read_limits(config)
    with pytest.raises(SystemExit):
        datasheet_table.read_limits(tmp_path / "missing.toml")


def test_limits_come_through_the_include(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "p1db"\nfigure = "power.p1db_dbm"\nmin = 12\n')
    config = tmp_path / "design.toml"
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    assert datasheet_table.read_limits(config)["p1db"]["min"] == 12


def write_logs(folder, corners, skip=None):
    """Power bench logs whose figures grow with the corner's index and the output."""
    for range_index, bench in enumerate(("power_high", "power_low")):
        for index, corner in enumerate(corners):
            run = folder / bench / corner
            run.mkdir(parents=True)
            lines = ["power_post: 53 levels measured"]
            for output in (0, 10):
                for quantity, unit in (("gain", "db"), ("supply", "ma"), ("pae", "pct")):
                    name = f"{quantity}_{output}dbm_{unit}"
                    if name == skip:
                        continue
                    lines.append(f"{name} = {10 * range_index + output + index}")
            (run / "post.log").write_text("\n".join(lines) + "\n")


def test_operating_points_give_typical_and_the_span(tmp_path):
    print("reading the power logs of three corners")
    corners = ["tt", "ss_hot_high", "ff_cold_low"]
    write_logs(tmp_path, corners)
    table = datasheet_table.point_lines(tmp_path, corners)
    assert table[0][:4] == ["Range", "Output", "gain (dB) at tt", "gain (dB), corners"]
    high_10 = table[2]
    assert high_10[:4] == ["high", "10 dBm", "10", "10 to 12"]
    low_0 = table[3]
    assert low_0[:4] == ["low", "0 dBm", "10", "10 to 12"]


def test_operating_point_missing_fails(tmp_path):
    corners = ["tt", "ss_hot_high"]
    write_logs(tmp_path, corners, skip="pae_10dbm_pct")
    with pytest.raises(SystemExit):
        datasheet_table.point_lines(tmp_path, corners)


def test_operating_point_log_missing_fails(tmp_path):
    write_logs(tmp_path, ["tt"])
    with pytest.raises(SystemExit):
        datasheet_table.point_lines(tmp_path, ["tt", "ss_hot_high"])


def write_harmonic_logs(folder, corners, lattice=("ss_cold_high_vdd_3.6",), skip=None):
    """Power bench logs whose harmonics tell the bench and the corner apart."""
    benches = [("power_high", "transformer", corners, -30.0), ("power_low", "transformer", corners, -40.0),
               ("power_lattice", "lattice", lattice, -50.0)]
    for bench, standin, runs, base in benches:
        for index, run in enumerate(runs):
            (folder / bench / run).mkdir(parents=True)
            lines = ["power_post: 36 levels measured"]
            for name, offset in (("h2_drain_common_dbc", 0.0), ("h3_drain_differential_dbc", -1.0),
                                 ("floor_drain_dbc", -60.0), (f"h2_port_{standin}_dbc", -20.0),
                                 (f"h3_port_{standin}_dbc", -2.0), (f"floor_port_{standin}_dbc", -61.0)):
                if name != skip:
                    lines.append(f"{name} = {base + offset - index}")
            (folder / bench / run / "post.log").write_text("\n".join(lines) + "\n")


def test_harmonics_tables_name_each_standin(tmp_path):
    print("reading the harmonics of two corners and one lattice run")
    corners = ["tt", "ss_cold_high"]
    write_harmonic_logs(tmp_path, corners)
    drains = datasheet_table.harmonic_lines(tmp_path, corners, "drains")
    assert drains[0][:3] == ["Stand-in", "Condition", "H2 common mode, high (dBc)"]
    assert drains[1] == ["transformer", "tt", "-30.0", "-31.0", "-90.0", "-40.0", "-41.0", "-100.0"]
    assert drains[2][:4] == ["transformer", "ss_cold_high", "-31.0", "-32.0"]
    assert drains[3] == ["lattice", "ss_cold_high at 3.6 V", "-50.0", "-51.0", "-110.0",
                         "not run", "not run", "not run"]
    port = datasheet_table.harmonic_lines(tmp_path, corners, "port")
    assert port[1][2:5] == ["-50.0", "-32.0", "-91.0"]
    assert port[3][2:5] == ["-70.0", "-52.0", "-111.0"]
    assert datasheet_table.condition_text("tt_temp_85_vdd_3.0", "tt") == "tt at 85 C, 3.0 V"


def test_harmonics_missing_figure_fails(tmp_path):
    corners = ["tt", "ss_cold_high"]
    write_harmonic_logs(tmp_path, corners, skip="h3_port_lattice_dbc")
    datasheet_table.harmonic_lines(tmp_path, corners, "drains")
    with pytest.raises(SystemExit):
        datasheet_table.harmonic_lines(tmp_path, corners, "port")


def test_harmonics_without_a_lattice_run_fails(tmp_path):
    corners = ["tt"]
    write_harmonic_logs(tmp_path, corners, lattice=("ss_cold_high_vdd_3.6",))
    with pytest.raises(SystemExit):
        datasheet_table.harmonic_lines(tmp_path, corners, "drains")


def test_harmonics_corner_log_missing_fails(tmp_path):
    write_harmonic_logs(tmp_path, ["tt"])
    with pytest.raises(SystemExit):
        datasheet_table.harmonic_lines(tmp_path, ["tt", "ss_cold_high"], "drains")
