"""Loads and printout reading of the load mismatch record."""

import importlib.util
import math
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


def test_pad_delivery_known():
    print("computing the power behind a 1 dB pad into a 2:1 load")
    assert record.pad_delivery_db(0.0) == pytest.approx(0.0, abs=1e-12)
    behind = 1 - 1 / 9
    before = 1 - 10 ** -0.2 / 9
    assert record.pad_delivery_db(1.0) == pytest.approx(-1.0 + 10 * math.log10(behind / before))
    assert record.pad_delivery_db(1.0) == pytest.approx(-1.196, abs=1e-3)
    assert record.pad_delivery_db(2.0) < record.pad_delivery_db(1.0) < -1.0


def test_pad_text_matches_its_figures():
    print("checking the pad's stated reflection and delivered power")
    pad = [mend for mend in record.MENDS if mend.pad_db][0]
    magnitude = abs(record.reflection_of(*record.test_load(90, pad_db=pad.pad_db)))
    assert f"{magnitude:.3f}" in pad.what
    assert f"{-record.pad_delivery_db(pad.pad_db):.1f} dB below" in pad.what


def finished(kind, network, corner, phase, peak, output=16.0, ratio=0.7, mend=""):
    """A finished run whose worst device is M4n at the given peak."""
    figures = {f"vds_peak_{device}{side}_v": 1.5 for device in record.DEVICES
               for side in record.SIDES}
    figures.update({"vds_peak_m4n_v": peak, "vds_peak_v": peak, "output_dbm": output,
                    "reflection_ratio": ratio, "settled": 1.0, "supply_ma": 50.0,
                    "drain_phase_deg": 40.0 + phase})
    return record.Run(kind=kind, network=network, corner=corner, phase_deg=phase, mend=mend,
                      figures=figures)


def small_record():
    """Matched sweeps and two tones a network at tt, one lattice tone over 2.0 V and its mends."""
    runs = []
    for network, ratios in (("balanced", (0.70, 0.80)), ("lattice", (0.60, 0.65))):
        runs.append(finished("sweep", network, "tt", -1.0, 1.80))
        runs.append(finished("tone", network, "tt", 0.0, 1.90, ratio=ratios[0]))
        runs.append(finished("tone", network, "tt", 90.0, 2.10 if network == "lattice" else 1.95,
                             ratio=ratios[1]))
    runs.append(finished("mend", "lattice", "tt", 90.0, 1.96, output=15.5, mend="supply 3.3 V"))
    runs.append(finished("mend", "lattice", "tt", 90.0, 2.02, output=15.0,
                         mend="drive 1 dB lower"))
    failed = record.Run(kind="mend", network="lattice", corner="tt", phase_deg=90.0,
                        mend="1 dB pad", problems=["signoff exited with 1"])
    return runs + [failed]


def test_balun_share_per_network():
    print("reading the share of the reflection that each network passes")
    text = " ".join(" ".join(record.balun_share(small_record(), 2.0)).split())
    assert "balanced transformer baluns, 0.70 to 0.80 of the port's" in text
    assert "loss takes 20 to 30 %" in text
    assert "lattice baluns, 0.60 to 0.65" in text
    assert "by +150 mV at tt" in text
    assert "by +300 mV at tt" in text


def test_overstress_and_mends_stated():
    print("stating the lattice's phase over 2.0 V and its measured mends")
    text = " ".join(" ".join(record.overstress_text(small_record(), 2.0)).split())
    assert "lattice baluns at tt, M4n passes 2.0 V at 90 degrees" in text
    assert "At 3.3 V, 1 of the 1 overstressed tones stays at or below 2.0 V" in text
    assert "falls by 0.5 dB" in text
    assert "With the drive 1 dB lower, 0 of the 1" in text
    assert "Behind a 1 dB pad, 0 of the 1 overstressed tones stay at or below 2.0 V, 1 failed." in text
    assert "drains' own reflection lies at 130 degrees" in text
    assert "reasoning only" in text


def test_network_comparison_in_both_orders():
    print("setting the lattice against the balanced baluns, higher then lower")
    higher = " ".join(" ".join(record.network_comparison(small_record(), 2.0)).split())
    assert "lattice baluns pass less of the reflection" in higher
    assert "0.62 against 0.75" in higher
    assert "higher by 150 mV at tt" in higher
    runs = small_record()
    for run in runs:
        if run.kind == "tone" and run.network == "balanced" and run.phase_deg == 90.0:
            run.figures["vds_peak_v"] = run.figures["vds_peak_m4n_v"] = 2.30
    lower = " ".join(" ".join(record.network_comparison(runs, 2.0)).split())
    assert "lower by 200 mV at tt" in lower


def test_no_overstress_stated():
    runs = [run for run in small_record() if run.kind != "mend"]
    for run in runs:
        run.figures["vds_peak_v"] = run.figures["vds_peak_m4n_v"] = 1.9
    text = " ".join(record.overstress_text(runs, 2.0))
    assert "No stack device passes 2.0 V" in text


def test_datasheet_table_marks_corners_not_run():
    print("writing the datasheet table of a record run at tt only")
    lines = record.datasheet_table(small_record(), {"revision": "0000000",
                                                    "command": "make mismatch"}, 2.0)
    text = "\n".join(lines)
    assert "not run" in text
    assert "2.10 V (M4n, 90 deg)" in text
    assert "run failed" not in text


def test_page_written_with_failures(tmp_path):
    print("writing the record page of a record with a failed run")
    runs = small_record()
    page = tmp_path / "mismatch.rst"
    stored = {"revision": "0000000", "changed": [], "jobs": 2, "limit_v": 2.0,
              "command": "python3 scripts/mismatch.py", "cpu_minutes": 1.0, "wall_minutes": 0.5}
    for run in runs:
        run.figures.update({key: 0.0 for key in record.TONE_FIGURES if key not in run.figures})
        run.figures.update({"input_p1db_dbm": -3.0, "p1db_dbm": 17.0})
    record.write_page(page, runs, stored, 2.0)
    text = page.read_text()
    assert "lattice mend at tt, 90 degrees, 1 dB pad: signoff exited with 1" in text
    assert "**2.100**" in text


def test_wrap_keeps_units_beside_numbers():
    print("wrapping a sentence whose unit falls at the line's end")
    lines = record.wrap("a b c 2.0 V d", width=9)
    assert lines == ["a b c", "2.0 V d"]
    assert all(len(line) <= 9 for line in lines)
    assert record.span(0.5, 0.5) == "0.50"
    assert record.span(0.5, 0.7) == "0.50 to 0.70"
