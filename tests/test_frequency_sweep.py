"""Reading of the frequency sweep printout."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Load the script as a module
spec = importlib.util.spec_from_file_location("frequency_sweep", ROOT / "scripts" / "frequency_sweep.py")
frequency_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(frequency_sweep)

LIMITS = frequency_sweep.read_limits(ROOT / "signoff" / "daesp.limits.toml")
SAMPLES = frequency_sweep.samples_per_cycle(ROOT / "benches" / "sweep_schedule.spice")


def read(case, corner, frequency_ghz, status=0):
    print(f"reading frequency_{case}.txt as {corner} at {frequency_ghz:.2f} GHz")
    text = (CASES / f"frequency_{case}.txt").read_text()
    run = frequency_sweep.Run(corner=corner, frequency_ghz=frequency_ghz,
                              carrier_hz=frequency_sweep.carrier(frequency_ghz, SAMPLES))
    return frequency_sweep.parse_output(run, text, status)


def finished(corner, frequency_ghz, p1db, gain, pae):
    return frequency_sweep.Run(corner=corner, frequency_ghz=frequency_ghz, figures={
        "p1db_dbm": p1db, "gain_small_db": gain, "pae_pct": pae, "carrier_ghz": frequency_ghz})


def test_carrier_step_prints_exactly():
    assert SAMPLES == 64
    # 1/(2.42 GHz * 64) is 6.4566116e-12 s, which ngspice would print as 6.45661e-12
    assert frequency_sweep.carrier(2.42, 64) == pytest.approx(2420000588.5, abs=1.0)
    for frequency in frequency_sweep.FREQUENCIES_GHZ:
        carrier = frequency_sweep.carrier(frequency, 64)
        step = 1.0 / (carrier * 64)
        assert float(f"{step:.5e}") == pytest.approx(step, rel=1e-12)
        assert carrier == pytest.approx(frequency * 1e9, rel=1e-6)
    assert 1.0 / (frequency_sweep.carrier(2.42, 64) * 64) == pytest.approx(6.45661e-12, rel=1e-12)


def test_schedule_without_step_fails(tmp_path):
    schedule = tmp_path / "sweep_schedule.spice"
    schedule.write_text(".csparam step_limit={tcycle/sixty}\n")
    with pytest.raises(SystemExit):
        frequency_sweep.samples_per_cycle(schedule)


def test_met_run_known_answer():
    run = read("met", "tt", 2.40)
    assert not run.failed, run.problems
    assert run.figures["p1db_dbm"] == 16.25
    assert run.figures["gain_small_db"] == 19.914
    assert run.figures["pae_pct"] == 27.774
    assert run.figures["carrier_ghz"] == 2.4
    assert run.netlists.startswith("Schematic of driver, bias_divider")
    assert frequency_sweep.misses([run], LIMITS) == []


def test_limits_are_the_specification():
    assert {name: limit.minimum for name, limit in LIMITS.items()} == {
        "p1db_dbm": 12.0, "gain_small_db": 15.0, "pae_pct": 20.0}
    assert LIMITS["p1db_dbm"].row == "p1db_high"


def test_limits_without_a_row_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "p1db_high"\nfigure = "power_high.p1db_dbm"\nmin = 12\n')
    with pytest.raises(SystemExit):
        frequency_sweep.read_limits(limits)


def test_misses_listed():
    run = read("missed", "ss_hot_high", 2.48)
    assert not run.failed, run.problems
    found = [(entry.corner, figure) for entry, figure, _ in frequency_sweep.misses([run], LIMITS)]
    assert found == [("ss_hot_high", "p1db_dbm"), ("ss_hot_high", "gain_small_db"),
                     ("ss_hot_high", "pae_pct")]


def test_value_at_the_limit_is_met():
    run = finished("tt", 2.44, 12.0, 15.0, 20.0)
    assert frequency_sweep.misses([run], LIMITS) == []


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_in_both_orders(order):
    runs = [finished("tt", 2.40, 16.2, 19.9, 27.7), finished("tt", 2.48, 15.8, 20.3, 26.1)]
    assert frequency_sweep.lowest(runs[::order], "p1db_dbm").frequency_ghz == 2.48
    assert frequency_sweep.lowest(runs[::order], "gain_small_db").frequency_ghz == 2.40


def test_failed_run_is_not_the_lowest():
    broken = read("post_failed", "tt", 2.40, 1)
    assert frequency_sweep.lowest([broken, finished("tt", 2.48, 15.8, 20.3, 26.1)],
                                  "p1db_dbm").frequency_ghz == 2.48
    assert frequency_sweep.lowest([broken], "p1db_dbm") is None


@pytest.mark.parametrize("case, status", [
    ("garbled", 0),
    ("post_failed", 1),
    ("no_carrier", 0),
    ("two_sweeps", 0),
    ("met", 1),
])
def test_broken_output_fails(case, status):
    run = read(case, "tt", 2.40, status)
    assert run.failed


def test_empty_output_fails():
    run = frequency_sweep.Run(corner="tt", frequency_ghz=2.40, carrier_hz=2.4e9)
    assert frequency_sweep.parse_output(run, "", 0).failed


def test_other_carrier_is_refused():
    run = read("met", "tt", 2.42)
    assert run.failed
    assert any("not at 2420000588.5" in problem for problem in run.problems)


def test_other_corner_is_not_taken():
    run = read("met", "ss_hot_high", 2.40)
    assert run.failed and not run.figures


def test_extracted_blocks_required(tmp_path):
    print("reading the netlists of runs with four, three and no extracted blocks")
    run = frequency_sweep.Run(corner="tt", frequency_ghz=2.40)
    run.cells = frequency_sweep.read_netlists(CASES / "extracted_netlists")
    assert not frequency_sweep.check_netlists(run).failed

    # Refuse a schematic driver, a schematic stage and a missing folder
    run = frequency_sweep.Run(corner="tt", frequency_ghz=2.40)
    run.cells = frequency_sweep.read_netlists(CASES / "crossings_netlists")
    assert frequency_sweep.check_netlists(run).failed
    assert any("driver was simulated from its schematic" in problem for problem in run.problems)
    (tmp_path / "power_stage.schematic.spice").write_text("* power_stage\n")
    run = frequency_sweep.Run(corner="tt", frequency_ghz=2.40)
    run.cells = frequency_sweep.read_netlists(tmp_path)
    assert frequency_sweep.check_netlists(run).failed
    run = frequency_sweep.Run(corner="tt", frequency_ghz=2.40)
    run.cells = frequency_sweep.read_netlists(tmp_path / "netlists")
    assert frequency_sweep.check_netlists(run).failed


def test_page_lists_misses_and_failures(tmp_path):
    runs = [read("met", "tt", 2.40), read("post_failed", "tt", 2.42, 1),
            read("missed", "ss_hot_high", 2.48)]
    record = {"command": "make frequency", "revision": "abc1234", "changed": ["daesp/power_post.py"],
              "jobs": 3, "cpu_minutes": 1.5, "wall_minutes": 0.6}
    page = tmp_path / "frequency_sweep.rst"
    frequency_sweep.write_page(page, runs, LIMITS, record)
    text = page.read_text()
    assert "Generated by scripts/frequency_sweep.py" in text
    assert "at revision abc1234" in text
    assert "differed from that revision in daesp/power_post.py" in text
    assert "P1dB missed its limit at ss_hot_high, 2.48 GHz, at 11.6 dBm" in text
    assert "PAE missed its limit at ss_hot_high, 2.48 GHz, at 19.3 %" in text
    assert "The run at tt, 2.42 GHz failed" in text
    assert "**run failed**" in text
