# ======================================================================
# test_iq.py: known-answer tests of the I/Q measurement
# ======================================================================

import math

import numpy as np
import pytest

from measure import iq, runlog

IF_HZ = 140e6
RF_HZ = 2.44e9
PERIOD = 1 / iq.LO_HZ


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def correlations(amplitude, phase_deg, frequency, periods):
    """Integrals of A cos(w t + phi) against cos and sin, as the deck takes them."""
    window = periods / frequency
    time = np.linspace(20e-9, 20e-9 + window, 20001)
    signal = amplitude * np.cos(2 * np.pi * frequency * time + math.radians(phase_deg))
    cos_part = np.trapezoid(signal * np.cos(2 * np.pi * frequency * time), time)
    sin_part = np.trapezoid(signal * np.sin(2 * np.pi * frequency * time), time)
    return cos_part, sin_part, window


def run_values(gain_i, phase_i, gain_q, phase_q, rf_amplitude=0.01):
    values = {}
    for prefix, amplitude, phase, frequency, periods in (
            ("if_i", gain_i * rf_amplitude, phase_i, IF_HZ, 3),
            ("if_q", gain_q * rf_amplitude, phase_q, IF_HZ, 3),
            ("rf", rf_amplitude, 33.0, RF_HZ, 52)):
        cos_part, sin_part, window = correlations(amplitude, phase, frequency, periods)
        values.update({f"{prefix}_cos": cos_part, f"{prefix}_sin": sin_part, f"{prefix[:2]}_window": window})
    return values


def trapezoids(starts_ps, width_ps, edge_ps=30.0, supply=1.8, periods=12):
    """A gate with a pulse of the given width at half swing in every LO period."""
    time = np.arange(0, periods * PERIOD, 0.25e-12)
    level = np.zeros_like(time)
    for period in range(periods):
        for start in starts_ps:
            begin = period * PERIOD + start * 1e-12
            rise = np.clip((time - begin + edge_ps * 0.5e-12) / (edge_ps * 1e-12), 0, 1)
            fall = np.clip((time - begin - width_ps * 1e-12 + edge_ps * 0.5e-12) / (edge_ps * 1e-12), 0, 1)
            level += rise - fall
    return time, supply * level


def gate_set(widths_ps, shifts_ps=(0, 0, 0, 0)):
    quarter = PERIOD / 4 * 1e12
    gates = []
    for index, (width, shift) in enumerate(zip(widths_ps, shifts_ps)):
        time, gate = trapezoids([index * quarter + shift + 40.0], width)
        gates.append(gate)
    return time, gates


# ----------------------------------------------------------------------
# Gain, phase and image rejection
# ----------------------------------------------------------------------

def test_gain_and_phase_of_known_tones():
    figures = iq.branch_figures(run_values(30.0, 10.0, 31.0, 102.0))
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(30.0), abs=1e-3)
    assert figures["gain_q_db"] == pytest.approx(20 * math.log10(31.0), abs=1e-3)
    assert figures["imbalance_db"] == pytest.approx(20 * math.log10(31 / 30), abs=1e-3)
    assert figures["phase_error_deg"] == pytest.approx(2.0, abs=1e-3)


def test_phase_error_keeps_its_sign_and_the_gain_its_order():
    figures = iq.branch_figures(run_values(31.0, 10.0, 30.0, 97.0))
    assert figures["phase_error_deg"] == pytest.approx(-3.0, abs=1e-3)
    assert figures["imbalance_db"] == pytest.approx(-20 * math.log10(31 / 30), abs=1e-3)
    assert figures["gain_min_db"] == pytest.approx(20 * math.log10(30.0), abs=1e-3)


def test_q_lagging_reads_as_a_half_turn_error():
    figures = iq.branch_figures(run_values(30.0, 10.0, 30.0, -80.0))
    assert abs(figures["phase_error_deg"]) == pytest.approx(180.0, abs=1e-3)
    assert figures["image_rejection_db"] < -40


def test_image_rejection_at_the_row_corner():
    # 0.3 dB and 2 degrees give about 32 dB
    assert iq.image_rejection_db(0.3, 2.0) == pytest.approx(32.2, abs=0.1)
    assert iq.image_rejection_db(-0.3, -2.0) == pytest.approx(32.2, abs=0.1)
    assert iq.image_rejection_db(0.5, 3.0) == pytest.approx(28.2, abs=0.1)
    assert iq.image_rejection_db(0.0, 0.0) == iq.REJECTION_BOUND_DB
    assert iq.image_rejection_db(0.0, 180.0) == -iq.REJECTION_BOUND_DB


def test_image_rejection_of_phase_alone():
    # 2 / tan^2(theta / 2) for equal gains
    assert iq.image_rejection_db(0.0, 4.0) == pytest.approx(10 * math.log10(1 / math.tan(math.radians(2)) ** 2), abs=1e-6)


def test_wrap_folds_into_half_turns():
    assert iq.wrap_deg(270.0) == pytest.approx(-90.0)
    assert iq.wrap_deg(-181.0) == pytest.approx(179.0)
    assert iq.wrap_deg(180.0) == pytest.approx(180.0)


def test_missing_or_dead_tone_fails():
    values = run_values(30.0, 0.0, 30.0, 90.0)
    del values["if_q_sin"]
    with pytest.raises(runlog.MeasureError):
        iq.branch_figures(values)
    values = run_values(30.0, 0.0, 30.0, 90.0)
    values["if_i_cos"] = values["if_i_sin"] = 0.0
    with pytest.raises(runlog.MeasureError):
        iq.branch_figures(values)


# ----------------------------------------------------------------------
# Pulses
# ----------------------------------------------------------------------

def test_pulse_width_and_overlap_of_known_pulses():
    quarter = PERIOD / 4 * 1e12
    time, gates = gate_set([quarter + 10.0] * 4)
    figures = iq.pulse_figures(time, gates, 1.8)
    assert figures["width_min_pct"] == pytest.approx(100 * (quarter + 10.0) / (PERIOD * 1e12), abs=0.05)
    assert figures["overlap_min_ps"] == pytest.approx(10.0, abs=0.2)
    assert figures["overlap_max_ps"] == pytest.approx(10.0, abs=0.2)


def test_a_gap_reads_negative_and_the_widest_pulse_is_found_in_either_order():
    quarter = PERIOD / 4 * 1e12
    for widths in ([quarter - 6.0, quarter + 14.0, quarter + 4.0, quarter + 4.0],
                   [quarter + 4.0, quarter + 4.0, quarter + 14.0, quarter - 6.0]):
        time, gates = gate_set(widths)
        figures = iq.pulse_figures(time, gates, 1.8)
        assert figures["width_max_pct"] == pytest.approx(100 * (quarter + 14.0) / (PERIOD * 1e12), abs=0.05)
        assert figures["width_min_pct"] == pytest.approx(100 * (quarter - 6.0) / (PERIOD * 1e12), abs=0.05)
        assert figures["overlap_min_ps"] == pytest.approx(-6.0, abs=0.2)
        assert figures["overlap_max_ps"] == pytest.approx(14.0, abs=0.2)


def test_pulses_out_of_order_still_read_their_overlap():
    # the order a swap of lo_q_p and lo_q_n makes: p90, p0, p270, p180
    quarter = PERIOD / 4 * 1e12
    width = quarter + 10.0
    shifts = (quarter, -quarter, quarter, -quarter)
    time, gates = gate_set([width] * 4, shifts)
    figures = iq.pulse_figures(time, gates, 1.8)
    assert figures["overlap_min_ps"] == pytest.approx(10.0, abs=0.2)
    assert figures["overlap_max_ps"] == pytest.approx(10.0, abs=0.2)


def test_a_stuck_gate_fails():
    quarter = PERIOD / 4 * 1e12
    time, gates = gate_set([quarter] * 4)
    gates[2] = np.zeros_like(time)
    with pytest.raises(runlog.MeasureError):
        iq.pulse_figures(time, gates, 1.8)
    with pytest.raises(runlog.MeasureError):
        iq.pulse_figures(time, gates[:3], 1.8)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def write_log(path, values, time, gates, supply=1.8):
    lines = [f"{name} = {value:.9e}" for name, value in values.items()]
    lines.append(f"supply_v = {supply}")
    lines.append("                         Transient Analysis")
    lines.append("Index   time            v(xdut.p0)      v(xdut.p90)     v(xdut.p180)    v(xdut.p270)")
    for index, point in enumerate(time):
        lines.append(f"{index}\t{point:.9e}\t" + "\t".join(f"{gate[index]:.6e}" for gate in gates))
    path.write_text("\n".join(lines) + "\n")


def test_command_reads_a_log(tmp_path, capsys):
    quarter = PERIOD / 4 * 1e12
    time, gates = gate_set([quarter + 8.0] * 4)
    time = time + 74e-9
    log = tmp_path / "run.log"
    write_log(log, run_values(20.0, 0.0, 20.0, 91.0), time, gates)
    assert iq.main(["--log", str(log)]) == 0
    printed = runlog.measures(capsys.readouterr().out)
    assert printed["phase_error_deg"] == pytest.approx(1.0, abs=1e-3)
    assert printed["overlap_min_ps"] == pytest.approx(8.0, abs=0.3)


def test_command_fails_on_garbled_or_missing_input(tmp_path):
    assert iq.main(["--log", str(tmp_path / "none.log")]) == 1
    quarter = PERIOD / 4 * 1e12
    time, gates = gate_set([quarter] * 4)
    log = tmp_path / "run.log"
    write_log(log, run_values(20.0, 0.0, 20.0, 90.0), time + 74e-9, gates)
    text = log.read_text().splitlines()
    text[-5] = text[-5].split("\t")[0] + "\tnan?\t1\t2"
    log.write_text("\n".join(text) + "\n")
    assert iq.main(["--log", str(log)]) == 1
    write_log(log, run_values(20.0, 0.0, 20.0, 90.0), time + 74e-9, gates)
    log.write_text(log.read_text().replace("supply_v", "supply"))
    assert iq.main(["--log", str(log)]) == 1
