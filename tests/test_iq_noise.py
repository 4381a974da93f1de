# ======================================================================
# test_iq_noise.py: known-answer tests of the per-branch NF estimate
# ======================================================================

import math

import numpy as np
import pytest

from measure import iq_noise, noise, runlog

SOURCE = 4 * noise.BOLTZMANN * noise.T0 * noise.SOURCE_OHMS
# transconductance 0.1 into 100 ohm: the IF terms are read against S gm^2
REFERRED = SOURCE * 0.1 ** 2
STATIC = (math.sqrt(SOURCE), 10 * math.sqrt(SOURCE))
CHAIN_IF = (math.sqrt(REFERRED), 1e-9)
CHAIN_MIX = (math.sqrt(0.25 * REFERRED), 1e-10)
CHAIN_RF = (1.0, 100.0)


# ----------------------------------------------------------------------
# Referral
# ----------------------------------------------------------------------

def test_factor_of_a_known_branch():
    # front 1 - 0.25 of load, back 1: 1 + (2 * 0.75 + 1) / (2 * 0.5^2)
    assert iq_noise.branch_factor(STATIC, CHAIN_IF, CHAIN_MIX, CHAIN_RF, 0.5) == pytest.approx(6.0, rel=1e-9)
    ideal = iq_noise.branch_factor(STATIC, CHAIN_IF, CHAIN_MIX, CHAIN_RF, iq_noise.PULSE_COMMUTATION)
    assert ideal == pytest.approx(1 + 2.5 / (2 * iq_noise.PULSE_COMMUTATION ** 2), rel=1e-9)
    assert iq_noise.PULSE_COMMUTATION == pytest.approx(0.9003, abs=1e-4)


def test_front_terms_weigh_twice_the_back_terms():
    quiet_chain = (1e-30, 1e-30)
    front_only = iq_noise.branch_factor(STATIC, quiet_chain, quiet_chain, CHAIN_RF, 0.5)
    assert front_only == pytest.approx(1 + 2 * 1.0 / 0.5, rel=1e-9)
    quiet_static = (math.sqrt(0.25 * SOURCE), 10 * math.sqrt(0.25 * SOURCE))
    back_only = iq_noise.branch_factor(quiet_static, (math.sqrt(REFERRED / 4), 1e-9), (math.sqrt(REFERRED / 4), 1e-10),
                                       CHAIN_RF, 0.5)
    # the RF run is the load alone, so it counts once, at the back
    assert back_only == pytest.approx(1 + 0.25 / (2 * 0.5 ** 2), rel=1e-9)


@pytest.mark.parametrize("measured, used", [(0.5, 0.5), (0.85, 0.85), (1.2, iq_noise.PULSE_COMMUTATION)])
def test_referral_is_bounded_by_ideal_pulses(measured, used):
    assert iq_noise.referral_gain(measured) == pytest.approx(used)


@pytest.mark.parametrize("measured", [0.0, -0.4, float("nan")])
def test_referral_refuses_a_gain_that_is_not_positive(measured):
    with pytest.raises(runlog.MeasureError):
        iq_noise.referral_gain(measured)


def test_switch_noise_of_known_nodes():
    signs = (1, 0, -1, 0)
    # two equal switches on a node pass half of each one's noise
    assert iq_noise.switch_noise([2e-3, 2e-3, 0, 0], signs) == pytest.approx(1e-3)
    # one switch alone passes none, as a cascode
    assert iq_noise.switch_noise([2e-3, 0, 0, 0], signs) == pytest.approx(0, abs=1e-12)
    # p0 with p180 on one node: both feed the branch, with opposite signs
    assert iq_noise.switch_noise([2e-3, 0, 2e-3, 0], signs) == pytest.approx(4e-3)
    with pytest.raises(runlog.MeasureError):
        iq_noise.switch_noise([0, 0, 0, 0], signs)


def test_switch_weight_is_the_shared_share_of_the_period():
    time = np.linspace(0, 1e-9, 1001)
    shared = time < 0.25e-9
    held = (2e-3, 2e-3, 0, 0, 2e-3, 2e-3, 0, 0)
    running = np.zeros((8, len(time)))
    for node in (0, 4):
        running[node] = 2e-3
        running[node + 1] = np.where(shared, 2e-3, 0)
    for name in ("i", "q"):
        weight = iq_noise.switch_weight(time, running, held, iq_noise.BRANCH_SIGNS[name])
        assert weight == pytest.approx(0.25, abs=2e-3)
    always = np.array(held, dtype=float)[:, None] * np.ones_like(time)
    assert iq_noise.switch_weight(time, always, held, iq_noise.BRANCH_SIGNS["i"]) == pytest.approx(1.0)


def test_switch_term_takes_its_weight_and_no_front_weight():
    # a quarter of the RF run is the switches: front 1 - 0.25 - 0.25 of load, back 1
    base = iq_noise.branch_factor(STATIC, CHAIN_IF, CHAIN_MIX, CHAIN_RF, 0.5, 0.25, 0.0)
    assert base == pytest.approx(1 + (2 * 0.5 + 1.0) / 0.5, rel=1e-9)
    full = iq_noise.branch_factor(STATIC, CHAIN_IF, CHAIN_MIX, CHAIN_RF, 0.5, 0.25, 1.0)
    assert full - base == pytest.approx(0.25 / 0.5, rel=1e-9)
    with pytest.raises(runlog.MeasureError):
        iq_noise.branch_factor(STATIC, CHAIN_IF, CHAIN_MIX, CHAIN_RF, 0.5, 1.2, 1.0)


def test_a_load_noisier_than_the_run_fails():
    with pytest.raises(runlog.MeasureError):
        iq_noise.branch_factor(STATIC, CHAIN_IF, (math.sqrt(2 * REFERRED), 1e-10), CHAIN_RF, 0.5)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def quad_waveforms(path, volts_per_ampere, drive=50e-6):
    """Running quads: the RF drive and the IF it makes on each branch, Q a quarter turn on."""
    time = np.arange(0, 12e-9, 2e-12)
    rf = drive * np.sin(2 * np.pi * 2.44e9 * time)
    leak = 0.02 * np.sin(2 * np.pi * 2.30e9 * time) + 0.01 * np.cos(2 * np.pi * 4.6e9 * time)
    columns = [time, rf]
    for phase in (0.3, 0.3 + math.pi / 2):
        wanted = 0.5 * volts_per_ampere * drive * np.cos(2 * np.pi * 140e6 * time + phase)
        columns += [1.4 + wanted + leak, 1.4 - wanted + leak]
    with open(path, "w") as handle:
        handle.write("time v(quad_drive) v(xa.mix_i_p) v(xa.mix_i_n) v(xa.mix_q_p) v(xa.mix_q_n)\n")
        np.savetxt(handle, np.column_stack(columns))


SWITCH_UNITS = [f"xm{switch}_{unit}" for switch in iq_noise.SWITCHES for unit in (1, 2)]


def gm_waveforms(path, shared_fraction):
    """Running switch gm: the p0 pair of each node on throughout, the p90 pair for part of each IF period."""
    time = np.arange(0, 12e-9, 2e-12)
    phase = (time * 140e6) % 1
    columns = [time]
    for switch in iq_noise.SWITCHES:
        on = np.ones_like(time) if switch.endswith("0") and len(switch) == 2 else (
            np.where(phase < shared_fraction, 1.0, 0.0) if switch.endswith("90") else np.zeros_like(time))
        columns += [1e-3 * on + 1e-9, 1e-3 * on + 1e-9]
    names = " ".join(f"@m.xa.xcore.{unit}.msky130_fd_pr__nfet_01v8[gm]" for unit in SWITCH_UNITS)
    with open(path, "w") as handle:
        handle.write(f"time {names}\n")
        np.savetxt(handle, np.column_stack(columns))


def write_raw(path, quad, rest):
    """One-point ASCII raw file of a static run: every quad unit alike, and the CS for the rest."""
    values = {f"onoise_m.xa.xcore.{unit}.msky130_fd_pr__nfet_01v8": math.sqrt(quad / len(SWITCH_UNITS))
              for unit in SWITCH_UNITS}
    values["onoise_m.xa.xcore.xmcs.msky130_fd_pr__nfet_01v8"] = math.sqrt(rest)
    values["onoise_spectrum"] = math.sqrt(quad + rest)
    names = ["frequency"] + list(values)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tnoise" for index, name in enumerate(names)]
    lines.append("Values:")
    lines.append(" 0\t2.44e9")
    lines += [f"\t{value:e}" for value in values.values()]
    path.write_text("\n".join(lines) + "\n")


def bench_folder(folder, extra=(1.0, 1.0, 1.0, 1.0), shared_fraction=0.1, drop=None):
    quad_waveforms(folder / "iq_noise_quad.dat", 225.0)
    gm_waveforms(folder / "iq_noise_gm.dat", shared_fraction)
    for state in range(4):
        for branch in range(2):
            write_raw(folder / f"iq_noise_static_{state}_{branch}.raw", 0.5, 0.5)
    log = folder / "run.log"
    log.write_text(noise_log(extra, drop))
    return log


def noise_log(extra=(1.0, 1.0, 1.0, 1.0), drop=None):
    """Held transfer 50 V/A into 100 ohm, loads 500 ohm at the IF and 100 ohm at 2.44 GHz."""
    lines = [f"quad {state} 0 -50 50 0" for state in range(4)]
    # p0 and p90 of each node held on with 1 mS each (two units of 0.5 mS)
    lines += [f"held_gm {state} 1e-3 1e-3 0 0 1e-3 1e-3 0 0" for state in range(4)]
    lines += ["load 0 2.44e9 100 0", "load 0 1.4e8 500 0", "load 1 2.44e9 100 0", "load 1 1.4e8 500 0"]
    for state, scale in enumerate(extra):
        for branch in range(2):
            lines.append(f"static {state} {branch} {STATIC[0] * math.sqrt(scale):e} {STATIC[1] * math.sqrt(scale):e}")
    for branch in range(2):
        lines += [f"chain {branch} 1.4e8 1 {CHAIN_IF[0]:e} {CHAIN_IF[1]:e}",
                  f"chain {branch} 1.4e8 0 {CHAIN_MIX[0]:e} {CHAIN_MIX[1]:e}",
                  f"chain {branch} 2.44e9 0 {CHAIN_RF[0]:e} {CHAIN_RF[1]:e}"]
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("extra", [(1.0, 2.0, 1.0, 1.0), (1.0, 1.0, 1.0, 2.0)])
def test_command_reports_the_worst_state_in_either_order(tmp_path, capsys, extra):
    # 225 V/A into 500 ohm is 0.45 A/A against 50 V/A into 100 ohm, 0.5 A/A: c = 0.9
    log = bench_folder(tmp_path, extra, shared_fraction=0.1)
    assert iq_noise.main(["--log", str(log)]) == 0
    figures = runlog.measures(capsys.readouterr().out)
    assert figures["commutation_i"] == pytest.approx(0.9, rel=2e-3)
    assert figures["commutation_q"] == pytest.approx(0.9, rel=2e-3)
    assert figures["switch_share_i_state0"] == pytest.approx(0.5, rel=1e-6)
    # the running pair has twice the held gm and shares its node a tenth of the time
    assert figures["switch_weight_i_state0"] == pytest.approx(0.2, rel=0.03)
    # the worse state has twice the RF terms, half of them switches:
    # front 1 - 0.25 of load, switches 1 x 0.2, back 1
    worst = 10 * math.log10(1 + (2 * 0.75 + 0.2 + 1.0) / (2 * 0.9 ** 2))
    assert figures["nf_i_db"] == pytest.approx(worst, abs=0.01)
    assert figures["nf_dsb_db"] == pytest.approx(worst, abs=0.01)
    assert figures["nf_q_state0_db"] < worst - 1


@pytest.mark.parametrize("drop", ["quad 3", "load 1 1.4e8", "static 2 1", "chain 1 2.44e9", "held_gm 2"])
def test_command_fails_on_a_missing_line(tmp_path, drop):
    log = bench_folder(tmp_path, drop=drop)
    assert iq_noise.main(["--log", str(log)]) == 1


def test_command_fails_on_garbled_or_missing_input(tmp_path):
    log = bench_folder(tmp_path)
    (tmp_path / "iq_noise_static_3_1.raw").unlink()
    assert iq_noise.main(["--log", str(log)]) == 1
    log = bench_folder(tmp_path)
    (tmp_path / "iq_noise_gm.dat").write_text("time x\n0 1\n")
    assert iq_noise.main(["--log", str(log)]) == 1
    log = bench_folder(tmp_path)
    log.write_text(noise_log().replace("static 1 0", "static 1 0 x"))
    assert iq_noise.main(["--log", str(log)]) == 1
    assert iq_noise.main(["--log", str(tmp_path / "absent.log")]) == 1
