"""Reading and judging of the transistor two-tone runs."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from daesp import two_tone as measurement
from daesp.model import Amplifier, Block, BlockCurve
from daesp.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Load the script as a module
spec = importlib.util.spec_from_file_location("two_tone_script", ROOT / "scripts" / "two_tone.py")
two_tone = importlib.util.module_from_spec(spec)
spec.loader.exec_module(two_tone)


STRETCH = two_tone.stretch_rows(ROOT / two_tone.MODEL_CONFIG)


def read(case, bench, wanted, status=0, corner="tt"):
    print(f"reading {case} as {bench} at {corner}")
    run = two_tone.Run(bench=bench, corner=corner)
    return two_tone.parse_output(run, (CASES / case).read_text(), status, wanted, STRETCH)


def model_corner(name, imd3, failed=False):
    run = two_tone.Run(bench="model", corner=name, figures={"imd3_dbc": imd3})
    if failed:
        run.problems.append("signoff exited with 1")
    return two_tone.Corner(name=name, model_run=run)


def step(tone_dbm, total_dbm, drift_db=0.0):
    return two_tone.Run(bench="two_tone", corner="tt", tone_dbm=tone_dbm,
                        figures={"total_output_dbm": total_dbm, "imd3_drift_db": drift_db})


def test_model_printout_known_answer():
    run = read("two_tone_model_tt.txt", "model", two_tone.MODEL_FIGURES)
    assert not run.failed, run.problems
    assert run.figures["imd3_dbc"] == -23.025
    assert run.figures["transistor_p1db_dbm"] == 16.729
    assert run.netlists == "Configured netlists"


def test_model_printout_with_a_garbled_row_fails():
    run = read("two_tone_model_bad_row.txt", "model", two_tone.MODEL_FIGURES)
    assert run.failed
    assert any("unparsed row line" in problem for problem in run.problems)


def test_two_tone_printout_known_answer():
    run = read("two_tone_run_tt.txt", "two_tone", two_tone.TWO_TONE_FIGURES)
    assert not run.failed, run.problems
    assert run.figures["imd3_dbc"] == -22.345
    assert run.figures["imd3_high_dbc"] == -23.497
    assert run.figures["total_output_dbm"] == 10.792


@pytest.mark.parametrize("case, problem", [
    ("two_tone_run_garbled.txt", "unparsed figure line"),
    ("two_tone_run_no_statement.txt", "no netlist statement"),
    ("two_tone_run_no_drift.txt", "printed no imd3_drift_db"),
])
def test_broken_two_tone_printout_fails(case, problem):
    run = read(case, "two_tone", two_tone.TWO_TONE_FIGURES)
    assert run.failed
    assert any(problem in text for text in run.problems), run.problems


def test_empty_printout_and_failed_exit_fail(tmp_path):
    print("reading an empty printout and a run that exited with 1")
    empty = two_tone.parse_output(two_tone.Run(bench="two_tone", corner="tt"), "", 0,
                                  two_tone.TWO_TONE_FIGURES)
    assert any("0 figure lines" in problem for problem in empty.problems)
    exited = read("two_tone_run_tt.txt", "two_tone", two_tone.TWO_TONE_FIGURES, status=1)
    assert exited.problems == ["signoff exited with 1"]


def test_extracted_netlists_pass_and_schematic_fails():
    print("checking the extracted netlists and a schematic driver")
    run = two_tone.Run(bench="two_tone", corner="tt")
    run.cells = two_tone.read_netlists(CASES / "extracted_netlists")
    assert not two_tone.check_netlists(run).failed
    run.cells["driver"] = "schematic"
    assert two_tone.check_netlists(run).problems == [
        "driver was simulated from its schematic, not its extraction"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_is_the_highest_imd3(order):
    print(f"choosing the worst of three corners listed in order {order}")
    corners = [model_corner("tt", -23.0), model_corner("ff_cold_low", -22.5),
               model_corner("ss_hot_high", -24.0)][::order]
    assert two_tone.worst_corner(corners) == "ff_cold_low"


def test_worst_corner_skips_a_failed_bench_and_fails_without_any():
    print("choosing the worst with its highest corner failed, then with none run")
    corners = [model_corner("tt", -23.0), model_corner("ff_cold_low", -20.0, failed=True)]
    assert two_tone.worst_corner(corners) == "tt"
    with pytest.raises(MeasurementError):
        two_tone.worst_corner([model_corner("tt", -23.0, failed=True)])


def test_next_level_unit_slope_then_secant():
    print("stepping the tone level towards a 10.7 dBm target")
    first = step(-13.3, 12.45)
    assert two_tone.next_level([first], 10.7) == pytest.approx(-15.05)
    # The output fell 0.8 dB for 1 dB of level, so 0.95 dB less output needs 1.1875 dB
    second = step(-14.3, 11.65)
    assert two_tone.next_level([first, second], 10.7) == pytest.approx(-15.4875)
    with pytest.raises(MeasurementError):
        two_tone.next_level([first, step(-14.3, 12.45)], 10.7)


def test_judge_holds_level_and_settling():
    print("judging a run near the target and runs off it or unsettled")
    corner = two_tone.Corner(name="tt", target_dbm=10.7, steps=[step(-15.0, 10.74)])
    assert two_tone.judge(corner) == []
    corner.steps = [step(-15.0, 10.8)]
    assert "+0.100 dB from the target" in two_tone.judge(corner)[0]
    corner.steps = [step(-15.0, 10.7, drift_db=-0.2)]
    assert "-0.200 dB between the last two windows" in two_tone.judge(corner)[0]


def cubic_amplifier(gain, cubic, top):
    """A memoryless y = gain x (1 - cubic x^2) block over generator peaks up to top."""
    amplitude = np.linspace(top / 50, top, 50)
    curve = BlockCurve("cubic", amplitude, gain * (1 - cubic * amplitude ** 2), np.zeros(50))
    return Amplifier([Block(curve)])


def test_gap_parts_add_up_with_signs():
    print("splitting the gap of a transistor 1.5 dB worse than a stronger-cubic model")
    model_amplifier = cubic_amplifier(10.0, 0.2, 1.0)
    chain = cubic_amplifier(10.0, 0.25, 1.0)
    model = {"p1db_dbm": model_amplifier.p1db()[0]}
    model["imd3_dbc"] = model_amplifier.imd3_at_backoff(6.0)
    output = model["p1db_dbm"] - 6.2
    chain_imd3 = chain.two_tone(chain.tone_peak_for(output))[1]
    transistor = {"total_output_dbm": output, "imd3_dbc": chain_imd3 + 1.5,
                  "imd3_low_dbc": chain_imd3 + 1.5, "imd3_high_dbc": chain_imd3 + 0.5}
    parts = two_tone.gap_parts(model, model_amplifier, chain, transistor)
    assert (parts["level_db"] + parts["blocks_db"] + parts["mean_db"] + parts["sides_db"]
            == pytest.approx(parts["gap_db"], abs=1e-9))
    # Products 1.5 and 0.5 dB above the chain fit have their mean 1 dB above it
    assert parts["mean_db"] == pytest.approx(1.0, abs=1e-9)
    assert parts["sides_db"] == pytest.approx(0.5, abs=1e-9)
    # A lower output gives less IMD3, and a stronger cubic more
    assert parts["level_db"] < 0
    assert parts["blocks_db"] > 0
    assert parts["difference_db"] == pytest.approx(1.0)
    assert parts["model_reprinted_dbc"] == pytest.approx(model["imd3_dbc"], abs=1e-9)
    assert parts["model_fine_dbc"] == pytest.approx(model["imd3_dbc"], abs=1e-3)


def sweep_of(gain, cubic, levels=30):
    """A chain sweep of y = gain x (1 - cubic x^2) as the model bench records it."""
    generator = np.geomspace(0.01, 3.0, levels)
    output = gain * generator * (1 - cubic * generator ** 2)
    return {"input_dbm": 10 * np.log10(generator ** 2 / 400 / 1e-3),
            "output_dbm": 10 * np.log10(output ** 2 / 100 / 1e-3),
            "phase_degrees": np.zeros(levels)}


def test_chain_fit_gives_the_cubic_closed_form():
    print("fitting a cubic chain sweep and reading IMD3 at 0.5 V tones")
    chain = measurement.chain_amplifier(sweep_of(10.0, 0.01))
    # A gain of g (1 - c r^2) at envelope peak r gives two tones of peak A
    # tones of g A (1 - 3 c A^2) and products of g c A^3.
    peak = 0.5
    expected = 20 * math.log10(0.01 * peak ** 2 / (1 - 3 * 0.01 * peak ** 2))
    assert chain.two_tone(peak)[1] == pytest.approx(expected, abs=0.01)


def test_chain_fit_with_a_broken_sweep_fails():
    print("fitting sweeps with a missing column, unequal columns and falling input")
    sweep = sweep_of(10.0, 0.01)
    with pytest.raises(MeasurementError):
        measurement.chain_amplifier({key: sweep[key] for key in ("input_dbm", "output_dbm")})
    with pytest.raises(MeasurementError):
        measurement.chain_amplifier(dict(sweep, phase_degrees=sweep["phase_degrees"][:-1]))
    with pytest.raises(MeasurementError):
        measurement.chain_amplifier(dict(sweep, input_dbm=sweep["input_dbm"][::-1]))


def test_schedule_must_save_two_windows(tmp_path):
    print("reading the deck's schedule and one that saves three beats")
    schedule = two_tone.read_schedule(ROOT / two_tone.DECK)
    assert schedule["saved_beats"] == 2 * measurement.WINDOW_BEATS
    deck = tmp_path / "two_tone.sp"
    deck.write_text(".param ramp_cycles=50 settle_beats=2 saved_beats=3\n")
    with pytest.raises(SystemExit):
        two_tone.read_schedule(deck)


@pytest.mark.parametrize("low, high", [(1.5, 0.5), (0.5, 1.5)])
def test_gap_parts_take_the_worse_product_either_side(low, high):
    print(f"splitting products {low} and {high} dB above the chain fit")
    model_amplifier = cubic_amplifier(10.0, 0.2, 1.0)
    chain = cubic_amplifier(10.0, 0.25, 1.0)
    model = {"p1db_dbm": model_amplifier.p1db()[0], "imd3_dbc": -25.0}
    output = model["p1db_dbm"] - 6.0
    chain_imd3 = chain.two_tone(chain.tone_peak_for(output))[1]
    transistor = {"total_output_dbm": output, "imd3_dbc": chain_imd3 + max(low, high),
                  "imd3_low_dbc": chain_imd3 + low, "imd3_high_dbc": chain_imd3 + high}
    parts = two_tone.gap_parts(model, model_amplifier, chain, transistor)
    assert parts["sides_db"] == pytest.approx(0.5, abs=1e-9)
    assert parts["difference_db"] == pytest.approx(low - high, abs=1e-9)
    assert parts["gap_db"] == pytest.approx(chain_imd3 + 1.5 + 25.0, abs=1e-9)


def test_signed_figures_never_print_minus_zero():
    print("printing small signed figures")
    assert two_tone.signed(-0.004) == "+0.00"
    assert two_tone.signed(-0.006) == "-0.01"
    assert two_tone.signed(0.786) == "+0.79"
    assert two_tone.signed(-0.00018, 4) == "-0.0002"


def test_model_printout_with_a_missed_row_stands():
    print("reading a model printout whose agreement row was missed, exit 1")
    run = read("two_tone_model_missed.txt", "model", two_tone.MODEL_FIGURES, status=1,
               corner="ff_cold_low")
    assert not run.failed, run.problems
    assert run.missed == ["model_agreement"]
    assert run.figures["imd3_dbc"] == -34.806


@pytest.mark.parametrize("case, corner, status", [("two_tone_model_missed.txt", "ff_cold_low", 2),
                                                  ("two_tone_model_tt.txt", "tt", 1)])
def test_model_exit_without_a_missed_gating_row_fails(case, corner, status):
    print(f"reading {case} with exit {status}, where only the stretch row or nothing gates")
    run = read(case, "model", two_tone.MODEL_FIGURES, status=status, corner=corner)
    assert run.problems == [f"signoff exited with {status}"]


def test_stretch_rows_of_the_configuration():
    print("reading the stretch rows of the sign-off configuration")
    assert "imd3_backoff" in STRETCH
    assert "model_agreement" not in STRETCH


def test_garbled_configuration_fails(tmp_path):
    print("reading the stretch rows of a configuration that is not TOML")
    config = tmp_path / "broken.toml"
    config.write_text("[[spec]\nname = ")
    with pytest.raises(SystemExit):
        two_tone.stretch_rows(config)
