# ======================================================================
# test_twotone.py: known-answer tests of the two-tone intercept
# ======================================================================

import math

import numpy as np
import pytest

from measure import model_fit as fit, runlog, twotone

# y = g (x - a3 x^3) has its intercept at a pin amplitude sqrt(4 / (3 a3))
A3 = 6.0
GAIN = 1.4
IIP3_DBM = fit.available_dbm(2 * math.sqrt(4 / (3 * A3)))


def uneven_time(start=79e-9, stop=180e-9, seed=1):
    steps = np.random.default_rng(seed).uniform(4e-12, 8e-12, int((stop - start) / 4e-12))
    time = start + np.concatenate([[0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def cubic_output(time, tone_dbm, noise=0.0, seed=2):
    """IF output of a cubic stage driven by two tones of this available power, with LO feedthrough."""
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (tone_dbm / 10))
    pin = amplitude * (np.sin(2 * np.pi * 140e6 * time + 0.3) + np.sin(2 * np.pi * 150e6 * time + 1.1))
    output = GAIN * (pin - A3 * pin ** 3) + 0.02 * np.sin(2 * np.pi * 2.30e9 * time) + 0.4
    return output + noise * np.random.default_rng(seed).standard_normal(len(time))


def write_log(path, time, columns, measures):
    lines = [f"{name} = {value:g}" for name, value in measures.items()]
    lines += ["", "                              Transient Analysis  Wed Dec 23 2026", "-" * 60,
              "Index   time            " + "  ".join(columns), "-" * 60]
    data = np.column_stack([time, *columns.values()])
    lines += [f"{index}\t" + "\t".join(f"{value:.9e}" for value in row) for index, row in enumerate(data)]
    path.write_text("\n".join(lines) + "\n")


def level(tone_dbm, **options):
    time = uneven_time()
    return (tone_dbm, *twotone.read_level(time, cubic_output(time, tone_dbm, **options)))


# ----------------------------------------------------------------------
# Tones and intercept
# ----------------------------------------------------------------------

def test_spectrum_reads_each_tone_over_whole_periods():
    time = uneven_time()
    signal = 0.01 * np.cos(2 * np.pi * 140e6 * time) + 3e-5 * np.sin(2 * np.pi * 130e6 * time + 2) + 0.9
    found = twotone.spectrum(time, signal, [140e6, 130e6, 150e6], 80e-9, 180e-9)
    assert found[0] == pytest.approx(0.01, rel=1e-5)
    assert found[1] == pytest.approx(3e-5, rel=1e-3)
    assert found[2] < 1e-9


def test_spectrum_refuses_a_broken_period_or_a_short_run():
    time = uneven_time()
    with pytest.raises(runlog.MeasureError):
        twotone.spectrum(time, np.zeros_like(time), [140e6], 80e-9, 175e-9)
    with pytest.raises(runlog.MeasureError):
        twotone.spectrum(time, np.zeros_like(time), [140e6], 80e-9, 190e-9)


def test_intercept_of_a_cubic_stage():
    inputs, iip3, slopes = twotone.intercept([level(-27), level(-21)])
    assert inputs == [-27, -21]
    # the cubic compresses each tone by 9 a3 A^2 / 4, so the higher level reads a little lower
    assert iip3[0] == pytest.approx(IIP3_DBM, abs=0.1)
    assert iip3[1] == pytest.approx(IIP3_DBM, abs=0.3)
    assert slopes == pytest.approx([3, 3], abs=0.1)


def test_intercept_in_either_order():
    first = twotone.intercept([level(-21), level(-27)])
    second = twotone.intercept([level(-27), level(-21)])
    assert first[0] == second[0] == [-27, -21]
    assert first[1] == pytest.approx(second[1])
    assert first[1][0] == pytest.approx(IIP3_DBM, abs=0.1)


def test_intercept_fails_at_the_numerical_floor():
    quiet = level(-27)
    assert quiet[3] < 1e-7
    twotone.intercept([level(-27, noise=2e-5), level(-21)])
    with pytest.raises(runlog.MeasureError, match="floor"):
        twotone.intercept([level(-27, noise=6e-4), level(-21)])


def test_intercept_refuses_equal_levels_or_a_large_signal():
    with pytest.raises(runlog.MeasureError):
        twotone.intercept([level(-27), level(-26)])
    with pytest.raises(runlog.MeasureError):
        twotone.intercept([level(-27), (-6, [1.0, 1.0], [0.5, 0.5], 1e-6)])


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [(-27, -21), (-21, -27)])
def test_command_reads_a_log(tmp_path, capsys, order):
    time = uneven_time()
    columns = {"v(out_low)": cubic_output(time, order[0]), "v(out_high)": cubic_output(time, order[1])}
    write_log(tmp_path / "run.log", time, columns, {"pin_low": order[0], "pin_high": order[1]})
    assert twotone.main(["--log", str(tmp_path / "run.log")]) == 0
    found = runlog.measures(capsys.readouterr().out)
    assert found["iip3_dbm_1"] == pytest.approx(IIP3_DBM, abs=0.1)
    assert found["tone_dbm_1"] == -27 and found["tone_dbm_2"] == -21
    assert found["im3_slope"] == pytest.approx(3, abs=0.1)


def test_command_fails_on_a_missing_log(tmp_path, capsys):
    assert twotone.main(["--log", str(tmp_path / "none.log")]) == 1
    assert "iip3" not in capsys.readouterr().out


def test_command_fails_on_a_garbled_log(tmp_path, capsys):
    time = uneven_time()
    columns = {"v(out_low)": cubic_output(time, -27), "v(out_high)": cubic_output(time, -21)}
    path = tmp_path / "run.log"
    write_log(path, time, columns, {"pin_low": -27, "pin_high": -21})
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert twotone.main(["--log", str(path)]) == 1
    assert "iip3" not in capsys.readouterr().out


def test_command_fails_without_a_level(tmp_path):
    time = uneven_time()
    columns = {"v(out_low)": cubic_output(time, -27), "v(out_high)": cubic_output(time, -21)}
    write_log(tmp_path / "run.log", time, columns, {"pin_low": -27})
    assert twotone.main(["--log", str(tmp_path / "run.log")]) == 1
