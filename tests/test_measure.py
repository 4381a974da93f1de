# ======================================================================
# test_measure.py: known-answer tests of the measurement code
# ======================================================================

import math
import pathlib

import numpy as np
import pytest

from measure import compression, loop, noise, noise_contrib, runlog, start, wake
from measure import model_fit as fit

CASES = pathlib.Path(__file__).parent / "cases"


# ----------------------------------------------------------------------
# Tones and edges
# ----------------------------------------------------------------------

def test_tone_picks_its_own_frequency():
    time = np.arange(0, 100e-9 + 1e-12, 5e-12)
    signal = 0.3 * np.sin(2 * np.pi * 140e6 * time + 0.4) + 0.05 * np.cos(2 * np.pi * 2.44e9 * time) + 1.2
    assert runlog.tone(time, signal, 140e6, 0, 50e-9) == pytest.approx(0.3, rel=1e-3)
    assert runlog.tone(time, signal, 2.44e9, 50e-9, 100e-9) == pytest.approx(0.05, rel=1e-3)


def test_tone_window_outside_run_fails():
    time = np.arange(0, 10e-9, 1e-11)
    with pytest.raises(runlog.MeasureError):
        runlog.tone(time, np.zeros_like(time), 140e6, 5e-9, 20e-9)


def test_table_drops_a_repeated_time_and_refuses_a_falling_one():
    text = "Index   time v(a)\n0\t0.0\t1.0\n1\t1e-9\t2.0\n2\t2e-9\t3.0\n3\t2e-9\t3.5\n"
    time, value = runlog.table(text, ["time", "v(a)"])
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert list(value) == [1.0, 2.0, 3.0]
    with pytest.raises(runlog.MeasureError):
        runlog.table(text.replace("3\t2e-9", "3\t1.5e-9"), ["time", "v(a)"])


def test_crossings_tell_rising_from_falling():
    time = np.array([0, 1, 2, 3, 4.0])
    signal = np.array([0, 1, 1, 0, 0.0])
    assert runlog.crossings(time, signal, 0.5, rising=True) == pytest.approx([0.5])
    assert runlog.crossings(time, signal, 0.5, rising=False) == pytest.approx([2.5])


# ----------------------------------------------------------------------
# Compression point
# ----------------------------------------------------------------------

def test_compression_point_of_a_cubic_stage():
    # y = x - x^3/3 loses 1 dB where x^2/3 = 1 - 10^(-1/20)
    exact = np.sqrt(3 * (1 - 10 ** (-1 / 20)))
    level = np.linspace(0.01, 0.8, 60)
    gain = 20 * np.log10(1 - level ** 2 / 3)
    found = 10 ** (compression.compression_point(20 * np.log10(level), gain) / 20)
    assert found == pytest.approx(exact, rel=0.01)


def test_compression_point_interpolates_between_steps():
    assert compression.compression_point([-20, -10, 0], [10, 9.5, 8.5]) == pytest.approx(-5.0)


def test_compression_needs_a_drop():
    with pytest.raises(runlog.MeasureError):
        compression.compression_point([-20, -10, 0], [10, 10.2, 9.9])


def test_compression_refuses_falling_steps():
    with pytest.raises(runlog.MeasureError):
        compression.compression_point([0, -10, -20], [10, 9.5, 8.5])


def test_compression_cli_reads_a_log(capsys):
    assert compression.main(["v1db_v", "vin", "vout", "--log", str(CASES / "compression_run.log")]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    # gain 3.0, 2.99, 2.875, 2.375: -1 dB (2.674) lies between 0.4 and 0.8 V
    assert name == "v1db_v" and 0.4 < float(value) < 0.8
    drop_3, drop_4 = 20 * np.log10(2.875 / 3), 20 * np.log10(2.375 / 3)
    level_db = 20 * np.log10(0.4) + (-1 - drop_3) / (drop_4 - drop_3) * 20 * np.log10(2)
    assert float(value) == pytest.approx(10 ** (level_db / 20), rel=1e-4)


def test_compression_cli_fails_on_a_gap_or_no_log(tmp_path):
    assert compression.main(["v1db_v", "vin", "vout", "--log", str(CASES / "gap_run.log")]) == 1
    assert compression.main(["v1db_v", "vin", "vout", "--log", str(tmp_path / "absent.log")]) == 1


# ----------------------------------------------------------------------
# Output-referred point
# ----------------------------------------------------------------------

def dbm_log(tmp_path, levels, outputs, extra=""):
    lines = [f"pin_{step} = {level:g}" for step, level in enumerate(levels, 1)]
    lines += [f"vout_{step} = {value:.9e}" for step, value in enumerate(outputs, 1)]
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n" + extra)
    return log


def run_dbm(log, capsys):
    status = compression.main(["ip1db_dbm", "pin", "vout", "--input-dbm", "--output-figure", "vout1db_v",
                               "--log", str(log)])
    return status, runlog.measures(capsys.readouterr().out)


def test_output_point_adds_the_compressed_gain():
    # 1 dB below the first step's 10 dB, at -5: the output is 4
    assert compression.output_point([-20, -10, 0], [10, 9.5, 8.5]) == pytest.approx(4.0)


def test_output_point_of_a_cubic_stage(tmp_path, capsys):
    # vout = 50 (v - v^3 / (3 c^2)) behind a matched 50 ohm source, v = sqrt(0.1 P)
    clip = 0.02
    exact_v = clip * np.sqrt(3 * (1 - 10 ** (-1 / 20)))
    exact_dbm = 10 * np.log10(exact_v ** 2 / 0.1)
    levels = np.arange(-60, -19.5, 0.5)
    volts = np.sqrt(0.1 * 10 ** (levels / 10))
    status, figures = run_dbm(dbm_log(tmp_path, levels, 50 * (volts - volts ** 3 / (3 * clip ** 2))), capsys)
    assert status == 0
    assert figures["ip1db_dbm"] == pytest.approx(exact_dbm, abs=0.05)
    assert figures["vout1db_v"] == pytest.approx(50 * exact_v * 10 ** (-1 / 20), rel=0.01)


@pytest.mark.parametrize("gains, fraction", [([10, 9.5, 8.0, 8.8], 1 / 3), ([10, 9.5, 8.8, 8.0], 5 / 7)])
def test_output_point_takes_the_first_crossing_in_either_order(tmp_path, capsys, gains, fraction):
    levels = [-40, -30, -20, -10]
    outputs = [10 ** ((level + gain) / 20) for level, gain in zip(levels, gains)]
    status, figures = run_dbm(dbm_log(tmp_path, levels, outputs), capsys)
    assert status == 0
    assert figures["ip1db_dbm"] == pytest.approx(-30 + 10 * fraction, abs=1e-4)
    assert figures["vout1db_v"] == pytest.approx(10 ** ((-30 + 10 * fraction + 9) / 20), rel=1e-5)


def test_output_point_refuses_falling_steps(tmp_path, capsys):
    levels = [-10, -20, -30, -40]
    outputs = [10 ** ((level + gain) / 20) for level, gain in zip(levels, [8.0, 8.8, 9.5, 10])]
    assert run_dbm(dbm_log(tmp_path, levels, outputs), capsys)[0] == 1


def test_output_point_fails_on_missing_input(tmp_path, capsys):
    log = dbm_log(tmp_path, [-40, -30, -20], [0.1, 0.3, 0.8])
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("vout_2")))
    assert run_dbm(log, capsys)[0] == 1
    assert run_dbm(tmp_path / "absent.log", capsys)[0] == 1
    assert run_dbm(dbm_log(tmp_path, [-40, -30, -20], []), capsys)[0] == 1


@pytest.mark.parametrize("line", ["vout_3 = nan", "vout_3 = 0.8.1", "vout_3 = -0.8", "pin_4 = -10"])
def test_output_point_fails_on_garbled_input(tmp_path, capsys, line):
    log = dbm_log(tmp_path, [-40, -30], [0.1, 0.3], extra="pin_3 = -20\n" + line + "\n")
    assert run_dbm(log, capsys)[0] == 1


# ----------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------

def settling_tone(time, start, tau, rising=True):
    """IF tone whose amplitude settles exponentially after start."""
    after = np.clip(time - start, 0, None)
    envelope = 1 - np.exp(-after / tau) if rising else 1 + 2 * np.exp(-after / tau)
    return 0.1 * np.where(time > start, envelope, 0) * np.sin(2 * np.pi * wake.IF_HZ * time)


def test_settle_time_of_an_exponential():
    time = np.arange(0, 300e-9 + 1e-12, 10e-12)
    tau = 20e-9
    exact = 50e-9 + tau * np.log(1 / (1 - 10 ** (-1 / 20)))
    found = wake.settle_time(time, settling_tone(time, 50e-9, tau), 50e-9, 300e-9)
    # a one-period window lags the envelope by up to a period
    assert exact < found < exact + 1 / wake.IF_HZ


def test_settle_time_from_above():
    time = np.arange(0, 300e-9 + 1e-12, 10e-12)
    tau = 20e-9
    exact = 50e-9 + tau * np.log(2 / (10 ** (1 / 20) - 1))
    found = wake.settle_time(time, settling_tone(time, 50e-9, tau, rising=False), 50e-9, 300e-9)
    assert exact < found < exact + 1 / wake.IF_HZ


def two_wakes(tau_first, tau_second):
    time = np.arange(0, 800e-9, 10e-12)
    enable = np.where((time > 50e-9) & (time < 400e-9) | (time > 450e-9), 1.8, 0.0)
    ready = np.where((time > 200e-9) & (time < 400e-9) | (time > 600e-9), 1.8, 0.0)
    rf_in = 0.01 * np.sin(2 * np.pi * wake.RF_HZ * time)
    if_out = (np.where(time < 400e-9, settling_tone(time, 50e-9, tau_first), 0)
              + np.where(time > 450e-9, settling_tone(time, 450e-9, tau_second), 0))
    return time, enable, ready, rf_in, if_out


@pytest.mark.parametrize("taus", [(10e-9, 30e-9), (30e-9, 10e-9)])
def test_wakes_report_the_slower_in_either_order(taus):
    time, enable, ready, rf_in, if_out = two_wakes(*taus)
    found = wake.wakes(time, enable, ready, rf_in, if_out, threshold=0.9)
    times = [settled - rise for rise, settled, _, _ in found]
    slow = times[taus.index(max(taus))]
    assert max(times) == slow
    assert slow == pytest.approx(30e-9 * np.log(1 / (1 - 10 ** (-1 / 20))), abs=1 / wake.IF_HZ)
    for rise, settled, ready_time, gain in found:
        assert gain == pytest.approx(20 * np.log10(10), abs=0.05)
    assert found[0][2] == pytest.approx(200e-9, abs=20e-12)
    assert found[1][2] == pytest.approx(600e-9, abs=20e-12)


def test_wake_without_ready_fails():
    time, enable, ready, rf_in, if_out = two_wakes(10e-9, 10e-9)
    with pytest.raises(runlog.MeasureError):
        wake.wakes(time, enable, np.zeros_like(ready), rf_in, if_out, threshold=0.9)


def test_wake_cli_fails_on_garbled_or_missing_table(tmp_path):
    assert wake.main(["--log", str(CASES / "garbled_table.log")]) == 1
    assert wake.main(["--log", str(CASES / "compression_run.log")]) == 1


def test_wake_cli_prints_figures(tmp_path, capsys):
    time, enable, ready, rf_in, if_out = two_wakes(10e-9, 30e-9)
    lines = ["Index   time v(en) v(ready) v(rf_in) v(if_p) v(if_n)"]
    for index in range(0, len(time), 2):
        lines.append(f"{index}\t{time[index]:.9e}\t{enable[index]:.6e}\t{ready[index]:.6e}\t{rf_in[index]:.6e}\t"
                     f"{1.2 + if_out[index] / 2:.6e}\t{1.2 - if_out[index] / 2:.6e}")
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n")
    assert wake.main(["--log", str(log)]) == 0
    figures = runlog.measures(capsys.readouterr().out)
    assert figures["cg_final_db"] == pytest.approx(20, abs=0.02)
    assert figures["wake_ns"] == pytest.approx(figures["wake2_ns"])
    assert figures["ready_margin_ns"] < 150 - figures["wake1_ns"]


@pytest.mark.parametrize("taus", [(10e-9, 30e-9), (30e-9, 10e-9)])
def test_wake_cli_takes_the_slower_of_two_outputs_in_either_order(tmp_path, capsys, taus):
    time, enable, ready, rf_in, first = two_wakes(taus[0], taus[0])
    *_, second = two_wakes(taus[1], taus[1])
    lines = ["Index   time v(en) v(ready) v(rf_in) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)"]
    for index in range(0, len(time), 2):
        lines.append(f"{index}\t{time[index]:.9e}\t{enable[index]:.6e}\t{ready[index]:.6e}\t{rf_in[index]:.6e}\t"
                     f"{1.2 + first[index] / 2:.6e}\t{1.2 - first[index] / 2:.6e}\t"
                     f"{1.2 + second[index] / 4:.6e}\t{1.2 - second[index] / 4:.6e}")
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n")
    assert wake.main(["--log", str(log), "--output", "if_i", "--output", "if_q"]) == 0
    figures = runlog.measures(capsys.readouterr().out)
    slow = 30e-9 * np.log(1 / (1 - 10 ** (-1 / 20))) * 1e9
    assert figures["wake1_ns"] == pytest.approx(slow, abs=1e9 / wake.IF_HZ)
    assert figures["wake_ns"] == pytest.approx(max(figures["wake1_ns"], figures["wake2_ns"]))
    # the Q output is read at half the swing, so the final gain is the lower one
    assert figures["cg_final_db"] == pytest.approx(20 * np.log10(5), abs=0.05)
    assert wake.main(["--log", str(log), "--output", "if_x"]) == 1


# ----------------------------------------------------------------------
# Noise figure
# ----------------------------------------------------------------------


SOURCE = 4 * noise.BOLTZMANN * noise.T0 * noise.SOURCE_OHMS


def noise_log(rows, held=(0.0, -100.0), loads=((140e6, 500.0, 0.0), (2.44e9, 100.0, 0.0))):
    lines = []
    for frequency, inoise, onoise in rows:
        lines += ["Index   frequency       inoise_spectrum onoise_spectrum",
                  "-" * 40, f"0\t{frequency:e}\t{inoise:e}\t{onoise:e}\t"]
    if held is not None:
        lines.append(f"quad {held[0]:g} {held[1]:g}")
    for frequency, real, imaginary in loads:
        lines.append(f"load {frequency:g} {real:g} {imaginary:g}")
    return "\n".join(lines) + "\n"


def quad_waveforms(path, volts_per_ampere, drive=50e-6):
    """A running quad: the RF drive, and the IF it makes at the outputs with LO and sum leakage."""
    time = np.arange(0, 9.5e-9, 2e-12)
    rf = drive * np.sin(2 * np.pi * 2.44e9 * time)
    wanted = 0.5 * volts_per_ampere * drive * np.cos(2 * np.pi * 140e6 * time + 0.3)
    leak = 0.02 * np.sin(2 * np.pi * 2.30e9 * time) + 0.01 * np.cos(2 * np.pi * 4.74e9 * time)
    data = np.column_stack([time, rf, 0.9 + wanted + leak, 0.9 - wanted + leak])
    with open(path, "w") as handle:
        handle.write("time v(quad_drive) v(xa.mix_p) v(xa.mix_n)\n")
        np.savetxt(handle, data)


def test_noise_factor_of_a_known_chain():
    # static front end F = 2 (inoise^2 = source), gain 10 into 100 ohm,
    # IF chain adds a current noise equal to the source's own
    gm = 0.1
    static = [(2.44e9, math.sqrt(SOURCE), 10 * math.sqrt(SOURCE))] * 2
    chain_mix = (140e6, 1e-12, 1e-10)
    chain_if = (140e6, math.sqrt(1e-24 + SOURCE * gm ** 2), 1e-9)
    chain_rf = (2.44e9, 1.0, 100.0)
    square = noise.nf_dsb(static, chain_if, chain_mix, chain_rf, 2 / math.pi)
    assert square[0] == pytest.approx(1 + 2 / (8 / math.pi ** 2), rel=1e-6)
    # half the ideal commutation puts four times the added noise on the source
    half = noise.nf_dsb(static, chain_if, chain_mix, chain_rf, 1 / math.pi)
    assert half[0] - 1 == pytest.approx(4 * (square[0] - 1), rel=1e-6)
    assert noise.nf_dsb(static, chain_if, chain_mix, chain_rf, 0.5)[0] == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("commutation", [0.0, -0.5, 1.0, 1.3])
def test_noise_weight_refuses_a_commutation_outside_0_to_1(commutation):
    with pytest.raises(runlog.MeasureError):
        noise.dsb_weight(commutation)


def test_switched_transfer_of_a_known_quad(tmp_path):
    path = tmp_path / "noise_quad.dat"
    quad_waveforms(path, 300.0)
    time, (drive, mix_p, mix_n) = fit.waveforms(path, ["v(quad_drive)", "v(xa.mix_p)", "v(xa.mix_n)"])
    assert noise.switched_transfer(time, drive, mix_p - mix_n) == pytest.approx(300.0, rel=1e-3)
    # the same IF from twice the drive is half the transfer
    assert noise.switched_transfer(time, 2 * drive, mix_p - mix_n) == pytest.approx(150.0, rel=1e-3)


def test_commutation_takes_each_load_at_its_own_frequency():
    # 300 V/A into 500 ohm at the IF is 0.6 A/A, and the held quad passes all into 100 ohm at RF
    assert noise.commutation_gain(300.0, complex(0, -100), complex(500, 0), complex(60, -80)) == pytest.approx(0.6)
    assert noise.commutation_gain(300.0, complex(0, -100), complex(60, -80), complex(500, 0)) == pytest.approx(15.0)
    with pytest.raises(runlog.MeasureError):
        noise.commutation_gain(0.0, complex(0, -100), complex(500, 0), complex(60, -80))
    with pytest.raises(runlog.MeasureError):
        noise.commutation_gain(300.0, complex(0, -100), complex(0, 0), complex(60, -80))


@pytest.mark.parametrize("measured, used", [(0.5, 0.5), (0.2, 0.2), (0.62, 0.62), (1.338, 2 / math.pi)])
def test_referral_takes_the_measured_gain_up_to_2_over_pi(measured, used):
    assert noise.referral_gain(measured) == pytest.approx(used)


@pytest.mark.parametrize("measured", [0.0, -0.6, float("nan")])
def test_referral_refuses_a_gain_that_is_not_positive(measured):
    with pytest.raises(runlog.MeasureError):
        noise.referral_gain(measured)


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_noise_reports_the_worse_state_in_either_order(tmp_path, capsys, order):
    rows = [(2.44e9, math.sqrt(SOURCE * extra), 10 * math.sqrt(SOURCE * extra)) for extra in order]
    rows += [(140e6, 2e-12, 1e-9), (140e6, 1e-12, 1e-10), (2.44e9, 1.0, 100.0)]
    log = tmp_path / "run.log"
    log.write_text(noise_log(rows))
    quad_waveforms(tmp_path / "noise_quad.dat", 250.0)
    assert noise.main(["--log", str(log)]) == 0
    figures = runlog.measures(capsys.readouterr().out)
    assert figures["commutation"] == pytest.approx(0.5, rel=2e-3)
    worst = max(figures["nf_high_db"], figures["nf_low_db"])
    assert figures["nf_dsb_db"] == pytest.approx(worst, abs=1e-4)
    assert worst > 10 * math.log10(1 + 2 / 0.5)


def test_noise_fails_on_a_missing_table(tmp_path):
    log = tmp_path / "run.log"
    quad_waveforms(tmp_path / "noise_quad.dat", 250.0)
    log.write_text(noise_log([(2.44e9, 1e-9, 1e-8)] * 4))
    assert noise.main(["--log", str(log)]) == 1
    assert noise.main(["--log", str(tmp_path / "absent.log")]) == 1


@pytest.mark.parametrize("damage", ["no waveforms", "no quad line", "one load", "garbled load"])
def test_noise_fails_without_its_commutation_inputs(tmp_path, damage):
    rows = [(2.44e9, 1e-9, 1e-8)] * 2 + [(140e6, 2e-12, 1e-9), (140e6, 1e-12, 1e-10), (2.44e9, 1.0, 100.0)]
    loads = ((140e6, 500.0, 0.0), (2.44e9, 100.0, 0.0))
    text = {
        "no waveforms": noise_log(rows),
        "no quad line": noise_log(rows, held=None),
        "one load": noise_log(rows, loads=loads[:1]),
        "garbled load": noise_log(rows).replace("load 2.44e+09 100 0", "load 2.44e+09 1OO 0"),
    }[damage]
    if damage != "no waveforms":
        quad_waveforms(tmp_path / "noise_quad.dat", 250.0)
    log = tmp_path / "run.log"
    log.write_text(text)
    assert noise.main(["--log", str(log)]) == 1


def test_table_joins_split_columns_and_pages():
    text = "\n".join([
        "Index   time            v(en)", "-----", "0\t0.0\t0.0", "1\t1e-9\t1.8",
        "Index   time            v(en)", "-----", "2\t2e-9\t1.8",
        "Index   time            v(if_p)", "-----", "0\t0.0\t0.5", "1\t1e-9\t0.6", "2\t2e-9\t0.7",
    ])
    time, enable, if_p = runlog.table(text, ["time", "v(en)", "v(if_p)"])
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert list(enable) == [0.0, 1.8, 1.8]
    assert list(if_p) == [0.5, 0.6, 0.7]


def test_table_fails_on_a_column_missing_from_some_rows():
    text = "\n".join(["Index time v(en)", "0\t0.0\t0.0", "1\t1e-9\t1.8", "Index time v(if_p)", "0\t0.0\t0.5"])
    with pytest.raises(runlog.MeasureError):
        runlog.table(text, ["time", "v(en)", "v(if_p)"])


# ----------------------------------------------------------------------
# LO start-up
# ----------------------------------------------------------------------




def lo_drive(swing_from):
    """Square LO on both phases whose swing is full only after swing_from."""
    time = np.arange(0, 60e-9, 2e-12)
    enable = np.where(time > 5e-9, 1.8, 0.0)
    square = np.sign(np.sin(2 * np.pi * start.LO_HZ * time))
    amplitude = np.where(time > swing_from, 0.9, 0.5)
    lo_p = 0.9 + amplitude * square
    return time, enable, lo_p, 1.8 - lo_p


@pytest.mark.parametrize("swing_from", [12e-9, 30e-9])
def test_start_time_follows_the_swing(swing_from):
    time, enable, lo_p, lo_n = lo_drive(swing_from)
    found = start.start_time(time, enable, lo_p, lo_n, 1.8)
    exact = swing_from - 5e-9
    # resolution is one LO period
    assert found == pytest.approx(exact, abs=1 / start.LO_HZ)


def test_start_time_fails_when_only_one_phase_swings():
    time, enable, lo_p, lo_n = lo_drive(12e-9)
    weak = 0.9 + 0.5 * np.sign(np.sin(2 * np.pi * start.LO_HZ * time))
    found = start.start_time(time, enable, lo_p, weak, 1.8)
    assert found >= time[-1] - 5e-9 - 1 / start.LO_HZ


def test_start_cli_fails_on_missing_columns(tmp_path):
    assert start.main(["--log", str(CASES / "garbled_table.log")]) == 1
    assert start.main(["--log", str(tmp_path / "absent.log")]) == 1


# ----------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------




def two_pole(frequency, dc_gain=20.0, first=200e6, second=5e9):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def injections(true_loop, rf_ohms, ratio=3.0):
    """Bench values whose Middlebrook ratios combine to true_loop; ratio sets how Ti sits against T."""
    current_ratio = ratio * true_loop + 1
    voltage_ratio = 1 / (1 / (1 + true_loop) - 1 / (1 + current_ratio)) - 1
    forward = rf_ohms / (1 + voltage_ratio)
    back = current_ratio / (1 + current_ratio)
    stage_in = np.ones_like(true_loop)
    return forward, stage_in, stage_in - back * rf_ohms


def exact_margin(frequency):
    dense = np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), 200001)
    value = two_pole(dense)
    index = np.argmin(abs(abs(value) - 1))
    return dense[index], 180 + np.degrees(np.angle(value[index]))


@pytest.mark.parametrize("ratio", [0.5, 3.0])
def test_loop_gain_recovers_a_two_pole_loop(ratio):
    frequency = np.logspace(5, 10.5, 551)
    true_loop = two_pole(frequency)
    found = loop.loop_gain(20e3, *injections(true_loop, 20e3, ratio))
    assert np.allclose(found, true_loop, rtol=1e-9)
    crossing, phase_margin = loop.margin(frequency, found)
    exact_crossing, exact_phase = exact_margin(frequency)
    assert crossing == pytest.approx(exact_crossing, rel=0.01)
    assert phase_margin == pytest.approx(exact_phase, abs=0.5)


def test_loop_margin_sees_a_flipped_sign():
    frequency = np.logspace(5, 10.5, 551)
    crossing, phase_margin = loop.margin(frequency, -two_pole(frequency))
    _, exact_phase = exact_margin(frequency)
    assert abs(phase_margin - exact_phase) > 90


def test_loop_fails_without_a_crossing_or_table(tmp_path):
    frequency = np.logspace(5, 10.5, 551)
    with pytest.raises(runlog.MeasureError):
        loop.margin(frequency, two_pole(frequency, dc_gain=0.5))
    assert loop.main(["--log", str(CASES / "garbled_table.log")]) == 1
    assert loop.main(["--log", str(tmp_path / "absent.log")]) == 1


# ----------------------------------------------------------------------
# Noise contributions
# ----------------------------------------------------------------------

CS = "onoise.m.xa.xcore.xmcs.msky130_fd_pr__nfet_01v8"
CG = "onoise.m.xa.xcore.xmcg.msky130_fd_pr__nfet_01v8"
LOAD = "onoise_r.xa.xload.xrlp.x0.rbody"
PAIR = "onoise.m.xvga_c.xm1.msky130_fd_pr__nfet_01v8_lvt"
CHAIN_LOAD = "onoise_r.xload_c.xrlp.x0.rbody"


def raw_text(frequency, gain, devices):
    """One-point ASCII raw file; each device gets two generators whose squares add to its own."""
    values = {"frequency": frequency}
    output = math.sqrt(sum(density ** 2 for density in devices.values()))
    values["inoise_spectrum"] = output / gain
    for name, density in devices.items():
        values[name] = density
        separator = "." if name.startswith("onoise.") else "_"
        values[name + separator + "id"] = density * 0.8
        values[name + separator + "rs"] = density * 0.6
    values["onoise_spectrum"] = output
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(values)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(values)]
    lines += ["Values:", f" 0\t{values['frequency']:.15e}"]
    lines += [f"\t{value:.15e}" for name, value in values.items() if name != "frequency"]
    return "\n".join(lines) + "\n"


def contrib_runs(folder, static_parts, static_gain=10.0, transconductance=0.1):
    """Raw files whose parts of F_static - 1 are known: static_parts per state, the VGA adds 0.5."""
    root = math.sqrt(SOURCE)
    mix_ohms = static_gain / transconductance
    for state, (cs, cg, load) in zip(("high", "low"), static_parts):
        devices = {CS: static_gain * root * math.sqrt(cs), CG: static_gain * root * math.sqrt(cg),
                   LOAD: static_gain * root * math.sqrt(load)}
        (folder / f"static_{state}.raw").write_text(raw_text(2.44e9, static_gain, devices))
    pair_current = math.sqrt(0.5 * SOURCE * transconductance ** 2)
    load_current = 3e-12
    (folder / "chain_if.raw").write_text(
        raw_text(140e6, 1000.0, {PAIR: 1000 * pair_current, CHAIN_LOAD: 1000 * load_current}))
    (folder / "chain_mix.raw").write_text(raw_text(140e6, 100.0, {CHAIN_LOAD: 100 * load_current}))
    (folder / "chain_rf.raw").write_text(raw_text(2.44e9, mix_ohms, {CHAIN_LOAD: mix_ohms * 1e-12}))
    # commutation 0.5, so each sideband brings half the static source power
    (folder / "run.log").write_text(noise_log([]))
    quad_waveforms(folder / "noise_quad.dat", 250.0)


CONTRIB_WEIGHT = 2 * 0.5 ** 2


def test_contributions_of_a_known_circuit(tmp_path, capsys):
    contrib_runs(tmp_path, [(1.0, 0.25, 0.5)] * 2)
    assert noise_contrib.main(["--dir", str(tmp_path)]) == 0
    figures = runlog.measures(capsys.readouterr().out)
    added = 2.25 / CONTRIB_WEIGHT
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(1 + added), abs=1e-4)
    assert figures["cs_pct"] == pytest.approx(100 / 2.25, rel=1e-4)
    assert figures["cg_pct"] == pytest.approx(25 / 2.25, rel=1e-4)
    # the chain's own copy of R_mix cancels, so r_mix is the static load alone
    assert figures["r_mix_pct"] == pytest.approx(50 / 2.25, rel=1e-4)
    assert figures["vga_pct"] == pytest.approx(50 / 2.25, rel=1e-4)
    assert figures["other_pct"] == pytest.approx(0, abs=1e-9)
    lost = 10 * math.log10((1 + added) / (1 + added - 1 / CONTRIB_WEIGHT))
    assert figures["cs_db"] == pytest.approx(lost, rel=1e-4)


@pytest.mark.parametrize("order", [((1.0, 0.25, 0.5), (2.0, 0.25, 0.5)), ((2.0, 0.25, 0.5), (1.0, 0.25, 0.5))])
def test_contributions_follow_the_worse_state_in_either_order(tmp_path, capsys, order):
    contrib_runs(tmp_path, order)
    assert noise_contrib.main(["--dir", str(tmp_path)]) == 0
    figures = runlog.measures(capsys.readouterr().out)
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(1 + 3.25 / CONTRIB_WEIGHT), abs=1e-4)
    assert figures["cs_pct"] == pytest.approx(200 / 3.25, rel=1e-4)


def test_contributions_fail_on_a_missing_or_garbled_run(tmp_path):
    contrib_runs(tmp_path, [(1.0, 0.25, 0.5)] * 2)
    (tmp_path / "chain_mix.raw").unlink()
    assert noise_contrib.main(["--dir", str(tmp_path)]) == 1
    contrib_runs(tmp_path, [(1.0, 0.25, 0.5)] * 2)
    lines = (tmp_path / "static_low.raw").read_text().splitlines()
    lines[lines.index("Values:") + 2] = "\tnan-ish"
    (tmp_path / "static_low.raw").write_text("\n".join(lines) + "\n")
    assert noise_contrib.main(["--dir", str(tmp_path)]) == 1
    contrib_runs(tmp_path, [(1.0, 0.25, 0.5)] * 2)
    lines = (tmp_path / "static_high.raw").read_text().splitlines()
    (tmp_path / "static_high.raw").write_text("\n".join(lines[:-3]) + "\n")
    assert noise_contrib.main(["--dir", str(tmp_path)]) == 1
    contrib_runs(tmp_path, [(1.0, 0.25, 0.5)] * 2)
    (tmp_path / "noise_quad.dat").unlink()
    assert noise_contrib.main(["--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("path, block", [
    ("xa.xcore.xmcs", "cs"),
    ("xa.xcore.xmq3", "quad"),
    ("xa.xcore.x17", "core"),
    ("xa.xload.xrlp", "r_mix"),
    ("xa.xmystery", "other"),
])
def test_blocks_of_schematic_and_extracted_paths(path, block):
    assert noise_contrib.block_of(path) == block
