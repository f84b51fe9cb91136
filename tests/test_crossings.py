"""Reading of the crossings printout."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Load the script as a module
spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def read(case, bench, corner, status):
    text = (CASES / f"crossings_{case}.txt").read_text()
    return crossings.parse_output(crossings.Run(bench=bench, corner=corner), text, status)


def test_met_run_known_answer():
    run = read("sparams_met", "sparams", "ss_hot_3v0_high", 0)
    assert not run.failed and not run.missed
    assert run.figures["ss_hot_3v0_high"]["gain_min_db"] == 16.181
    assert run.figures["ss_hot_3v0_high"]["gain_min_low_db"] == 11.358
    gain = run.rows[0]
    assert (gain.name, gain.verdict, gain.netlist, gain.unit) == ("gain_high", "met", "schematic", "dB")
    assert gain.value == 16.1815
    assert gain.margin == pytest.approx(1.1815)
    assert run.netlists.startswith("Schematic of driver, power_stage")


def test_missed_row_listed():
    run = read("sparams_missed", "sparams", "ss_cold_3v0_low", 1)
    assert not run.failed
    assert [row.name for row in run.missed] == ["gain_high"]
    assert run.missed[0].value == -43.2746
    assert run.missed[0].margin == pytest.approx(-58.2746)
    assert run.missed[0].where == "ss_cold_3v0_low vdd=1.5"


def test_rows_without_a_netlist_label():
    print("reading the verdicts of a run with every block extracted")
    run = read("extracted", "sparams", "ss_hot_3v0_low", 1)
    assert not run.failed
    assert [row.name for row in run.rows] == ["gain_high", "k_high", "mu_common_high"]
    assert [row.name for row in run.missed] == ["gain_high"]
    assert run.rows[0].netlist == ""
    assert run.missed[0].margin == pytest.approx(-0.0879)
    assert run.netlists == "Configured netlists"


def test_conditions_kept_apart():
    run = read("power_conditions", "power_high", "ss_hot_3v0_high", 0)
    assert not run.failed
    assert list(run.figures) == ["ss_hot_3v0_high", "ss_hot_3v0_high vdd=3.6",
                                 "ss_hot_3v0_high temp=85 vdd=3.6"]
    assert run.figures["ss_hot_3v0_high"]["p1db_dbm"] == 13.547
    assert run.figures["ss_hot_3v0_high vdd=3.6"]["p1db_dbm"] == 16.381
    stress = [row for row in run.rows if row.name == "vds_peak"][0]
    assert stress.maximum == 2 and stress.margin == pytest.approx(0.2456)


def test_window_limit():
    run = read("window", "sparams", "ss_hot_3v0_high", 1)
    row = run.rows[0]
    assert (row.minimum, row.maximum) == (15, 16)
    assert row.margin == pytest.approx(-0.1815)


def test_exit_status_must_agree():
    assert read("sparams_met", "sparams", "ss_hot_3v0_high", 1).failed
    assert read("sparams_missed", "sparams", "ss_cold_3v0_low", 0).failed
    assert read("sparams_met", "sparams", "ss_hot_3v0_high", 2).failed


@pytest.mark.parametrize("case, bench", [
    ("post_failed", "startup"),
    ("not_measured", "sparams"),
    ("garbled", "sparams"),
    ("error", "sparams"),
])
def test_broken_output_fails(case, bench):
    corner = "ss_cold_3v0_low" if case == "post_failed" else "ss_hot_3v0_high"
    run = read(case, bench, corner, 1)
    assert run.failed


def test_empty_output_fails():
    run = crossings.parse_output(crossings.Run(bench="sparams", corner="ss_hot_3v0_high"), "", 0)
    assert run.failed


def test_other_corner_is_not_taken():
    run = read("sparams_met", "sparams", "ss_hot_3v0_low", 0)
    assert run.failed and not run.figures


def make_row(name, value, minimum=float("-inf"), maximum=float("inf"), where="ss_hot_3v0_high"):
    return crossings.Row(name=name, verdict="met", netlist="schematic", value=value, unit="",
                         limit="", minimum=minimum, maximum=maximum, where=where)


def runs_of(rows):
    return [crossings.Run(bench="sparams", corner=row.where, rows=[row]) for row in rows]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    lowest = [make_row("gain_high", 16.2, minimum=15, where="ss_hot_3v0_high"),
              make_row("gain_high", 15.4, minimum=15, where="ss_cold_3v0_low")]
    highest = [make_row("vds_peak", 1.91, maximum=2, where="ss_cold_3v6_high"),
               make_row("vds_peak", 1.63, maximum=2, where="ff_hot_3v6_low")]
    window = [make_row("ratio", 0.8, minimum=0.75, maximum=1.25, where="ff_cold_3v6_low"),
              make_row("ratio", 1.1, minimum=0.75, maximum=1.25, where="ss_hot_3v0_high")]
    worst = crossings.worst_rows(runs_of(lowest[::order] + highest[::order] + window[::order]))
    assert worst["gain_high"].where == "ss_cold_3v0_low"
    assert worst["vds_peak"].where == "ss_cold_3v6_high"
    assert worst["ratio"].where == "ff_cold_3v6_low"


def test_page_lists_misses_and_failures(tmp_path):
    runs = [read("sparams_missed", "sparams", "ss_cold_3v0_low", 1),
            read("post_failed", "startup", "ss_cold_3v0_low", 1)]
    corners = [{"name": "ss_cold_3v0_low", "process": "ss", "temp": -40, "vdd": 3.0, "res": "low"}]
    page = tmp_path / "crossings.rst"
    crossings.write_page(page, runs, corners, "make crossings", "abc1234", [], 3)
    text = page.read_text()
    assert "gain_high was missed at ss_cold_3v0_low vdd=1.5 in sparams, at -43.27 dB" in text
    assert "startup failed at ss_cold_3v0_low" in text
    assert "revision abc1234" in text


def test_netlists_named_per_cell():
    cells = crossings.read_netlists(CASES / "crossings_netlists")
    assert cells == {"driver": "schematic", "power_stage": "extracted by the project"}


def test_missing_netlists_folder_names_nothing(tmp_path):
    assert crossings.read_netlists(tmp_path / "netlists") == {}
