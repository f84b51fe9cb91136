"""Loads and printout reading of the load mismatch record."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Load the script as a module
spec = importlib.util.spec_from_file_location("mismatch_record", ROOT / "scripts" / "mismatch.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)

TONE_AT = {"vdd": 3.6, "tone_dbm": -3.2615, "load_ohm": 40.0, "load_reactance": 30.0}


def read(case, network="balanced", corner="tt", at=TONE_AT, status=0):
    print(f"reading mismatch_{case}.txt as a {network} tone at {corner}")
    run = record.Run(kind="tone", network=network, corner=corner, phase_deg=90.0, at=dict(at))
    return record.parse_output(run, (CASES / f"mismatch_{case}.txt").read_text(), status)


def tone(phase, peaks, corner="ss_cold_high"):
    """A finished tone whose devices peak as given, keyed m1p to m4n."""
    figures = {f"vds_peak_{name}_v": value for name, value in peaks.items()}
    figures["vds_peak_v"] = max(peaks.values())
    return record.Run(kind="tone", network="lattice", corner=corner, phase_deg=phase,
                      figures=figures)


def test_loads_known():
    print("computing the 2:1 loads at 0, 90, 180 and 270 degrees")
    assert record.test_load(0) == (100.0, 0.0)
    assert record.test_load(90) == (40.0, 30.0)
    assert record.test_load(180) == (25.0, 0.0)
    assert record.test_load(270) == (40.0, -30.0)
    assert record.test_load(45) == pytest.approx((69.476296, 36.84537))


def test_harmonics_follow_the_element():
    print("reading an inductive and a capacitive load at 2f0 and 3f0")
    assert record.harmonic_load(40.0, 30.0, 2) == complex(40, 60)
    assert record.harmonic_load(40.0, 30.0, 3) == complex(40, 90)
    assert record.harmonic_load(40.0, -30.0, 2) == complex(40, -15)
    assert record.harmonic_load(40.0, -30.0, 3) == complex(40, -10)
    assert record.element(30.0) == "1.957 nH"
    assert record.element(-30.0) == "2.174 pF"


def test_finished_tone_read():
    run = read("tone")
    assert not run.failed, run.problems
    assert run.figures["vds_peak_m4n_v"] == 1.5981
    assert run.figures["reflection_ratio"] == 0.78209
    assert run.figures["settled"] == 1.0
    assert run.netlists == "Configured netlists"


def test_failed_tone_recorded():
    run = read("failed", network="lattice", corner="ss_cold_high",
               at={**TONE_AT, "tone_dbm": -5.1933, "load_reactance": -30.0})
    assert run.failed
    assert any("fatal error in ngspice" in problem for problem in run.problems)


def test_garbled_tone_fails():
    assert read("garbled").failed


def test_tone_at_other_load_fails():
    run = read("tone", at={**TONE_AT, "load_reactance": -30.0})
    assert run.failed
    assert any("load_reactance" in problem for problem in run.problems)


def test_tone_missing_figure_fails(tmp_path):
    text = (CASES / "mismatch_tone.txt").read_text().replace(", reflection_ratio=0.78209", "")
    run = record.Run(kind="tone", network="balanced", corner="tt", phase_deg=90.0, at=dict(TONE_AT))
    assert record.parse_output(run, text, 0).failed


def test_nonzero_exit_fails():
    assert read("tone", status=1).failed


def test_worst_device_in_both_orders():
    print("picking M4n over M4p, then M4p over M4n")
    low = {"m1p": 1.6, "m2p": 1.5, "m3p": 1.5, "m1n": 1.6, "m2n": 1.5, "m3n": 1.5}
    assert record.worst_device(tone(270, {**low, "m4p": 1.98, "m4n": 2.07})) == ("M4n", 2.07)
    assert record.worst_device(tone(270, {**low, "m4p": 2.07, "m4n": 1.98})) == ("M4p", 2.07)


def test_overstressed_phases_in_both_orders():
    print("keeping the phases above 2.0 V, whichever comes first")
    low = {"m1p": 1.6, "m2p": 1.5, "m3p": 1.5, "m4p": 1.7, "m1n": 1.6, "m2n": 1.5, "m3n": 1.5}
    over = tone(270, {**low, "m4n": 2.07})
    under = tone(90, {**low, "m4n": 1.9})
    assert record.overstressed([over, under], 2.0) == [over]
    assert record.overstressed([under, over], 2.0) == [over]


def test_limit_is_the_specification():
    assert record.read_limit(ROOT / "signoff" / "daesp.limits.toml") == 2.0


def test_limits_without_the_row_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "p1db_high"\nfigure = "power_high.p1db_dbm"\nmin = 12\n')
    with pytest.raises(SystemExit):
        record.read_limit(limits)


def test_tones_of_a_failed_sweep_are_recorded():
    print("queueing the tones of a sweep that failed")
    sweep = record.Run(kind="sweep", network="lattice", corner="tt", problems=["signoff exited with 1"])
    tones = record.tone_runs(record.network_named("lattice"), "tt", sweep, record.PHASES_DEG)
    assert len(tones) == 8
    assert all(run.failed for run in tones)


def test_tones_take_the_sweep_level():
    sweep = record.Run(kind="sweep", network="balanced", corner="tt",
                       figures={"input_p1db_dbm": -3.26154})
    tones = record.tone_runs(record.network_named("balanced"), "tt", sweep, [90],
                             record.MENDS[1])
    assert tones[0].at == {"vdd": 3.6, "tone_dbm": -4.2615, "load_ohm": 40.0, "load_reactance": 30.0}
    assert tones[0].kind == "mend"


def test_pad_cuts_the_reflection_twice():
    print("computing the load behind a 1 dB pad at 0 degrees")
    resistance, reactance = record.test_load(0, pad_db=1.0)
    assert reactance == 0.0
    assert (resistance - 50) / (resistance + 50) == pytest.approx(10 ** -0.1 / 3, rel=1e-6)
