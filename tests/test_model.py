# ======================================================================
# test_model.py: known-answer tests of the model fit and its bench
# ======================================================================

import math

import numpy as np
import pytest

from measure import model, model_fit as fit, runlog


def write_waveforms(path, time, columns):
    names = "".join(f" {name}" for name in columns)
    data = np.column_stack([time, *columns.values()])
    np.savetxt(path, data, header="time" + names, comments="")


# ----------------------------------------------------------------------
# Tones and steps
# ----------------------------------------------------------------------

def test_tones_separate_close_tones_with_an_offset():
    time = np.arange(0, 20e-9, 2e-12)
    signal = (0.003 * np.cos(2 * np.pi * 2.44e9 * time + 0.3) + 0.0002 * np.sin(2 * np.pi * 2.30e9 * time)
              + 0.05)
    found = fit.tones(time, signal, [2.44e9, 2.30e9], 5e-9, 5e-9 + 2 / 140e6)
    assert abs(found[0]) == pytest.approx(0.003, rel=1e-3)
    assert np.angle(found[0]) == pytest.approx(0.3, abs=1e-3)
    assert abs(found[1]) == pytest.approx(0.0002, rel=1e-2)


def test_tones_window_outside_run_fails():
    time = np.arange(0, 10e-9, 1e-11)
    with pytest.raises(runlog.MeasureError):
        fit.tones(time, np.zeros_like(time), [140e6], 5e-9, 20e-9)


def test_plateaus_find_each_step():
    time = np.arange(0, 30e-9, 10e-12)
    level = np.interp(time, [0, 10e-9, 10.01e-9, 20e-9, 20.01e-9], [1, 1, 3, 3, 2])
    found = fit.plateaus(time, level, 5e-9)
    assert [step[2] for step in found] == pytest.approx([1, 3, 2])
    assert found[1][0] == pytest.approx(10.02e-9, abs=20e-12)
    assert found[1][1] == pytest.approx(20e-9, abs=20e-12)


def test_plateaus_of_nothing_fail():
    time = np.arange(0, 30e-9, 10e-12)
    with pytest.raises(runlog.MeasureError):
        fit.plateaus(time, np.zeros_like(time), 5e-9)


# ----------------------------------------------------------------------
# Conversion blocks
# ----------------------------------------------------------------------

def test_commutation_of_an_ideal_quad():
    assert fit.commutation(2 / math.pi * 1e-3, 1e-3) == pytest.approx(2 / math.pi)
    with pytest.raises(runlog.MeasureError):
        fit.commutation(1e-3, 2 / math.pi * 1e-3)
    with pytest.raises(runlog.MeasureError):
        fit.commutation(0, 1e-3)


def quad_file(path, overlap, gain=1.0):
    """Quad gates whose high halves overlap by a share of the period, and an IF tone at the mixer output."""
    time = np.arange(0, 9.5e-9, 1e-12)
    phase = (time * 2.30e9) % 1
    lo_p = np.where(phase < 0.5 + overlap / 2, 1.8, 0.0)
    lo_n = np.where((phase >= 0.5) | (phase < overlap / 2), 1.8, 0.0)
    drive = 50e-6 * np.sin(2 * np.pi * 2.44e9 * time)
    mix = gain * 50e-6 * 300 * np.sin(2 * np.pi * 140e6 * time) + 0.01 * np.sin(2 * np.pi * 2.30e9 * time)
    write_waveforms(path, time, {"v(quad_drive)": drive, "v(xdut.lo_p)": lo_p, "v(xdut.lo_n)": lo_n,
                                 "v(xdut.mix_p)": 1.2 + mix / 2, "v(xdut.mix_n)": 1.2 - mix / 2,
                                 "i(vsup)": np.full_like(time, -11e-3)})


def test_quad_gain_overlap_and_supply_current(tmp_path):
    quad_file(tmp_path / "model_quad.dat", 0.12)
    volts_per_ampere, overlap, idd = model.quad_figures(tmp_path, 1.8)
    assert volts_per_ampere == pytest.approx(300, rel=1e-3)
    assert overlap == pytest.approx(0.12, abs=0.002)
    assert idd == pytest.approx(11e-3)


def test_quad_gap_is_no_overlap(tmp_path):
    # swapped edges: each gate falls before the other rises
    quad_file(tmp_path / "model_quad.dat", -0.1)
    _, overlap, _ = model.quad_figures(tmp_path, 1.8)
    assert overlap == pytest.approx(0, abs=1e-3)


def test_quad_file_garbled_fails(tmp_path):
    (tmp_path / "model_quad.dat").write_text("time v(quad_drive)\n0 1.8\nnot numbers\n")
    with pytest.raises(runlog.MeasureError):
        model.quad_figures(tmp_path, 1.8)


def test_parallel_rc_of_a_known_load():
    ohms, farads = 500.0, 0.4e-12
    admittance = 1 / ohms + 2j * math.pi * 140e6 * farads
    assert fit.parallel_rc(1 / admittance, 140e6) == pytest.approx((ohms, farads), rel=1e-9)


def test_circuit_gain_from_pin_and_output(tmp_path):
    time = np.arange(0, 20e-9, 2e-12)
    pin = 0.003 * np.sin(2 * np.pi * 2.44e9 * time) + 0.0003 * np.sin(2 * np.pi * 2.30e9 * time) + 0.05
    if_p = 1.3 + 0.1 * np.sin(2 * np.pi * 140e6 * time + 1) + 0.01 * np.sin(2 * np.pi * 2.30e9 * time)
    if_n = 1.3 - 0.1 * np.sin(2 * np.pi * 140e6 * time + 1)
    write_waveforms(tmp_path / "model_conversion.dat", time, {"v(rf_in)": pin, "v(if_p)": if_p, "v(if_n)": if_n})
    assert model.circuit_gain(tmp_path) == pytest.approx(20 * math.log10(0.2 / 0.003), abs=0.01)


# ----------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------

def test_tanh_gain_is_one_for_small_drive_and_falls():
    assert fit.tanh_gain([1e-3])[0] == pytest.approx(1, abs=1e-6)
    # large drive: the output is a square wave of fundamental 4/pi
    assert fit.tanh_gain([200])[0] == pytest.approx(4 / math.pi / 200, rel=0.01)


@pytest.mark.parametrize("limit", [0.1, 0.2])
def test_tanh_limit_recovers_its_limit(limit):
    amplitude = np.array([0.01, 0.05, 0.1, 0.15, 0.25])
    gain = 3.0 * fit.tanh_gain(amplitude / limit)
    small, found = fit.tanh_limit(amplitude, gain)
    assert small == pytest.approx(3.0, rel=1e-3)
    assert found == pytest.approx(limit, rel=1e-3)


def test_tanh_limit_refuses_falling_steps_and_flat_gain():
    with pytest.raises(runlog.MeasureError):
        fit.tanh_limit([0.3, 0.2, 0.1], [2.0, 2.5, 3.0])
    with pytest.raises(runlog.MeasureError):
        fit.tanh_limit([0.1, 0.2, 0.3], [3.0, 3.0, 3.1])


@pytest.mark.parametrize("limit, knee", [(0.6, 0.0), (0.7, 0.25)])
def test_knee_limit_recovers_limit_and_knee(limit, knee):
    amplitude = np.array([0.05, 0.25, 0.45, 0.65, 0.85])
    gain = 0.4 * fit.tanh_gain(amplitude / limit, knee)
    intercept = math.sqrt(4 / (3 * (1 / 3 - knee) / limit ** 2))
    found, found_knee, residual = fit.knee_limit(amplitude, gain, intercept)
    assert found == pytest.approx(limit, rel=2e-3)
    assert found_knee == pytest.approx(knee, abs=2e-3)
    assert residual < 0.01


def test_knee_limit_stops_at_a_plain_tanh():
    # an intercept below that of the tanh through the steps would need a negative knee
    amplitude = np.array([0.05, 0.25, 0.45, 0.65, 0.85])
    gain = 0.4 * fit.tanh_gain(amplitude / 0.6)
    limit, knee, residual = fit.knee_limit(amplitude, gain, 0.8)
    assert limit == pytest.approx(0.4, rel=1e-6) and knee == pytest.approx(0, abs=1e-9)
    assert residual > 0.3


def test_knee_limit_refuses_no_intercept():
    with pytest.raises(runlog.MeasureError):
        fit.knee_limit([0.1, 0.2, 0.3], [3.0, 2.9, 2.7], 0.0)


def twotone_file(path, drive, intercept, ohms=570.0):
    """Mixer output and IF port of a chain with a cubic limit, driven by two tones of this amplitude."""
    time = np.arange(79e-9, 180e-9 + 1e-13, 20e-12)
    mix = drive * (np.sin(2 * np.pi * 140e6 * time) + np.sin(2 * np.pi * 150e6 * time + 0.5))
    output = 0.17 * (mix - 4 / (3 * intercept ** 2) * mix ** 3)
    write_waveforms(path, time, {"v(tone_amp)": np.full_like(time, drive / ohms),
                                 "v(xa.mix_p)": 1.3 + mix / 2, "v(xa.mix_n)": 1.3 - mix / 2,
                                 "v(if_p)": 1.35 + output / 2, "v(if_n)": 1.35 - output / 2})


@pytest.mark.parametrize("drives", [(0.09, 0.18), (0.18, 0.09)])
def test_chain_intercept_of_a_cubic_in_either_order(tmp_path, drives):
    for run, drive in enumerate(drives, 1):
        twotone_file(tmp_path / f"model_twotone_{run}.dat", drive, 2.9)
    intercept, slope = model.chain_intercept(tmp_path)
    assert intercept == pytest.approx(2.9, rel=0.02)
    assert slope == pytest.approx(3, abs=0.05)


def test_chain_intercept_without_a_run_fails(tmp_path):
    twotone_file(tmp_path / "model_twotone_1.dat", 0.09, 2.9)
    with pytest.raises(runlog.MeasureError):
        model.chain_intercept(tmp_path)


def test_compression_figures_from_stepped_tones(tmp_path):
    rf_limit, low_limit, low_knee, high_limit, ohms = 0.3, 0.7, 0.25, 0.2, 500.0

    time = np.arange(0, 15.5e-9, 5e-12)
    emf = np.interp(time, [0, 3.1e-9, 3.11e-9, 6.2e-9, 6.21e-9, 9.3e-9, 9.31e-9, 12.4e-9, 12.41e-9],
                    [0.04, 0.04, 0.1, 0.1, 0.16, 0.16, 0.22, 0.22, 0.32])
    pin = emf / 2 * np.sin(2 * np.pi * 2.44e9 * time)
    mix = 3 * rf_limit * np.tanh(pin / rf_limit)
    write_waveforms(tmp_path / "model_rf.dat", time, {"v(rf_amp)": emf, "v(rf_in)": pin + 0.05,
                                                      "v(xa.mix_p)": 1.2 + mix / 2, "v(xa.mix_n)": 1.2 - mix / 2})

    period = 1 / 140e6
    time = np.arange(0, 20 * period, 20e-12)
    steps = np.floor(time / (2 * period)).astype(int)
    current = np.array([0.1e-3, 0.5e-3, 0.9e-3, 1.3e-3, 1.7e-3] * 2)[np.minimum(steps, 9)]
    high = steps >= 5
    limit = np.where(high, high_limit, low_limit)
    knee = np.where(high, 0.0, low_knee)
    drive = ohms * current * np.sin(2 * np.pi * 140e6 * time) / limit
    output = np.where(high, 0.5, 0.1) * limit * np.tanh(drive + knee * drive ** 3)
    write_waveforms(tmp_path / "model_if.dat", time, {"v(if_amp)": current, "v(range)": np.where(high, 1.8, 0.0),
                                                      "v(if_p)": 1.3 + output / 2, "v(if_n)": 1.3 - output / 2})

    intercept = math.sqrt(4 / (3 * (1 / 3 - low_knee) / low_limit ** 2))
    found = model.compression_figures(tmp_path, ohms, intercept)
    assert found == pytest.approx((rf_limit, low_limit, low_knee, high_limit), rel=0.01)


# ----------------------------------------------------------------------
# VGA output, noise and intercept
# ----------------------------------------------------------------------

def test_output_conductance_fit_recovers_a_triode_load():
    control = np.array([0, 0.54, 0.72, 0.9, 1.08, 1.26, 1.8])
    truth = (7e-4, 2e-2, 1.0, 0.06)
    conductance = fit.output_conductance(control, *truth)
    found = fit.fit_output_conductance(control, conductance)
    assert found == pytest.approx(truth, rel=1e-3)


def test_output_conductance_rising_with_vctl_fails():
    control = np.array([0, 0.5, 1.0, 1.5, 1.8])
    with pytest.raises(runlog.MeasureError):
        fit.fit_output_conductance(control, 1e-3 + control * 1e-3)


def test_input_noise_of_a_matched_pin():
    # F = 2 on a matched pin: the added noise equals the source's, halved by the divider
    psd = fit.input_noise_psd(2.0, 1 / 50)
    assert psd == pytest.approx(4 * fit.BOLTZMANN * 290 * 50 / 4, rel=1e-9)
    with pytest.raises(runlog.MeasureError):
        fit.input_noise_psd(0.9, 1 / 50)


def test_available_power_of_a_source():
    assert fit.available_dbm(2 * math.sqrt(2 * 50 * 1e-3 * 1e-3)) == pytest.approx(-30)


def test_iip3_of_a_cubic_stage():
    # y = x - a3 x^3 has its intercept at an input amplitude sqrt(4 / (3 a3))
    a3 = 2.0
    time = np.linspace(0, 1000e-9, 20001)
    amplitude = 0.01
    emf = 2 * amplitude
    signal = amplitude * (np.sin(2 * np.pi * 138e6 * time) + np.sin(2 * np.pi * 142e6 * time))
    output = signal - a3 * signal ** 3
    found = fit.tones(time, output, [138e6, 142e6, 134e6, 146e6], 500e-9, 1000e-9)
    input_dbm = fit.available_dbm(emf)
    exact = fit.available_dbm(2 * math.sqrt(4 / (3 * a3)))
    assert fit.iip3_dbm(input_dbm, found[:2], found[2:]) == pytest.approx(exact, abs=0.05)


def test_iip3_refuses_a_compressed_test():
    with pytest.raises(runlog.MeasureError):
        fit.iip3_dbm(-10, [1.0, 1.0], [0.5, 0.5])


# ----------------------------------------------------------------------
# Parameters from block figures
# ----------------------------------------------------------------------

def block_figures(noise_high, noise_low):
    gains = {"high": complex(0, -3.0), "low": complex(0, 3.0)}
    admittances = {"high": complex(0.02, 0.002), "low": complex(0.02, 0.002)}
    static = (1.3, gains, admittances, [(2.44e9, noise_high, 1e-9), (2.44e9, noise_low, 1e-9)], complex(0, -120.0))
    mix = {2.44e9: complex(0, -150.0), 140e6: complex(550.0, -120.0)}
    control = [0, 0.54, 0.72, 0.9, 1.08, 1.26, 1.8]
    conductance = fit.output_conductance(control, 7e-4, 2e-2, 1.0, 0.06)
    high = [(ctl, 0.012 / complex(g, 2e-4), 1 / complex(g, 2e-4)) for ctl, g in zip(control, conductance)]
    low = [(ctl, 0.003 / complex(g, 2e-4), 1 / complex(g, 2e-4)) for ctl, g in zip(control, conductance)]
    chain = (mix, {1: high, 0: low}, [(140e6, 2.4e-11, 1e-7), (140e6, 2.3e-11, 1e-8), (2.44e9, 1e-11, 1.5e-9)])
    return static, chain


@pytest.mark.parametrize("worse", ["high", "low"])
def test_parameters_take_the_noisier_state(worse):
    quiet, noisy = 1.0e-9, 1.5e-9
    static, chain = block_figures(noisy if worse == "high" else quiet, noisy if worse == "low" else quiet)
    quad = (0.6 * 120 / 150 * abs(complex(550.0, -120.0)), 0.1, 11e-3)
    values, nf_db = model.parameters(static, chain, quad, (0.3, 0.6, 0.2, 0.1))
    reference, _ = model.parameters(*block_figures(noisy, noisy), quad, (0.3, 0.6, 0.2, 0.1))
    assert values["vn_psd"] == pytest.approx(reference["vn_psd"])
    assert values["gm_rf"] == pytest.approx(3.0 / 150)
    assert values["commutation"] == pytest.approx(0.6)
    assert values["gm_high"] == pytest.approx(0.012) and values["gm_low"] == pytest.approx(0.003)
    assert (values["v_sat_low"], values["knee_low"], values["v_sat_high"]) == (0.6, 0.2, 0.1)
    assert values["g_fix"] == pytest.approx(7e-4, rel=1e-3)
    assert values["c_out"] == pytest.approx(2e-4 / (2 * math.pi * 140e6))


# ----------------------------------------------------------------------
# Logs and the command
# ----------------------------------------------------------------------

def test_tagged_lines_read_and_refuse_garbage():
    text = "op 1.8 1.35\nrf high 1 2 3 4\nop 1.8 1.36\n"
    assert fit.tagged(text, "op") == [[1.8, 1.35], [1.8, 1.36]]
    with pytest.raises(runlog.MeasureError):
        fit.tagged(text, "op", 1)
    with pytest.raises(runlog.MeasureError):
        fit.tagged("op 1.8 nan\n", "op")
    with pytest.raises(runlog.MeasureError):
        fit.tagged("op 1.8 x\n", "op")
    with pytest.raises(runlog.MeasureError):
        fit.tagged(text, "mix")


def test_command_without_its_corner_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert capsys.readouterr().out == ""


def test_failed_simulation_stops_the_command(tmp_path, monkeypatch):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")
    monkeypatch.setattr(model, "BENCHES", tmp_path)
    with pytest.raises(runlog.MeasureError):
        model.simulate(tmp_path, "broken")


def test_model_card_refuses_a_bad_value():
    assert "+ gm_rf       = 0.02" in fit.model_card("fit", "algmix", {"gm_rf": 0.02})
    with pytest.raises(runlog.MeasureError):
        fit.model_card("fit", "algmix", {"gm_rf": float("nan")})
