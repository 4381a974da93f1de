# ======================================================================
# model.py: block runs, model fit and model check at one corner
# ======================================================================

import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

from . import model_fit as fit
from . import noise, runlog, twotone
from .runlog import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL_SOURCE = ROOT / "model" / "algmix.va"
MODEL_BINARY = ROOT / "build" / "model" / "algmix.osdi"

# a line of any of these voids a run
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                     r"no such vector|not available|unable to open|is not a valid|unknown subckt|could not find",
                     re.IGNORECASE | re.MULTILINE)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def prepare(folder, header, netlist):
    """Link the corner's header and cells, and the compiled model, under the names the decks include."""
    if not MODEL_BINARY.is_file():
        raise MeasureError(f"{MODEL_BINARY} is missing: run make netlist")
    if MODEL_BINARY.stat().st_mtime < MODEL_SOURCE.stat().st_mtime:
        raise MeasureError(f"{MODEL_BINARY} is older than {MODEL_SOURCE}: run make netlist")
    for name, target in (("header.spice", header), ("cells.spice", netlist), ("algmix.osdi", MODEL_BINARY)):
        target = pathlib.Path(target)
        if not target.is_file():
            raise MeasureError(f"{target} is missing")
        link = folder / name
        if link.exists() and link.resolve() == target.resolve():
            continue
        link.unlink(missing_ok=True)
        link.symlink_to(target.resolve())


def simulate(folder, deck, outputs=()):
    """Run one deck in the corner's folder; return its log and the CPU seconds it took."""
    log = folder / f"{deck}.log"
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(BENCHES / f"{deck}.sp")], cwd=folder,
                              stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    failure = FAILURE.search(text)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {done.returncode}"
        raise MeasureError(f"{deck} failed ({reason}); see {log}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise MeasureError(f"{deck} wrote no {missing[0]}; see {log}")
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return text, seconds


# ----------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------

def static_figures(text):
    """Transconductance to the mixer output, pin admittance and static noise, per held state."""
    common = fit.tagged(text, "op", 1)[0][0]
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "rf" and words[1] in ("high", "low"):
            try:
                rows[words[1]] = [float(word) for word in words[2:]]
            except ValueError:
                raise MeasureError(f"unreadable 'rf' line: {line.strip()}") from None
    if set(rows) != {"high", "low"}:
        raise MeasureError("the static run lacks the high or low state")
    gains = {state: complex(values[0], values[1]) for state, values in rows.items()}
    admittances = {state: complex(values[2], values[3]) for state, values in rows.items()}
    static = noise_rows(text, ("static_high", "static_low"))
    quad = fit.tagged(text, "quad", 1)[0]
    if len(quad) != 2:
        raise MeasureError("the 'quad' line needs a complex transfer")
    return common, gains, admittances, static, complex(*quad)


def noise_rows(text, labels):
    """(frequency, inoise, onoise) of each labelled noise line."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "noise" and words[1] in labels:
            try:
                found[words[1]] = tuple(float(word) for word in words[2:])
            except ValueError:
                raise MeasureError(f"unreadable noise line: {line.strip()}") from None
    missing = [label for label in labels if label not in found]
    if missing:
        raise MeasureError(f"no noise line {missing[0]}")
    return [found[label] for label in labels]


def chain_figures(text):
    """Mixer load at RF and IF, and the VGA's gain and output impedance over vctl and range."""
    mix = {row[0]: complex(row[1], row[2]) for row in fit.tagged(text, "mix", 2)}
    if sorted(mix) != [fit.IF_HZ, fit.RF_HZ]:
        raise MeasureError("mixer load lines are not at 140 MHz and 2.44 GHz")
    sweep = fit.tagged(text, "vga")
    if len(sweep[0]) != 6:
        raise MeasureError("'vga' lines need range, vctl, gain and impedance")
    vga = {}
    for level, control, gain_re, gain_im, ohms_re, ohms_im in sweep:
        vga.setdefault(int(level), []).append((control, complex(gain_re, gain_im), complex(ohms_re, ohms_im)))
    if set(vga) != {0, 1}:
        raise MeasureError("the VGA sweep lacks a range")
    chain = noise_rows(text, ("chain_if", "chain_mix", "chain_rf"))
    return mix, vga, chain


def quad_figures(folder, supply):
    """Mixer-output IF volts per ampere into the quad's sources, LO overlap and supply current."""
    time_axis, (drive, lo_p, lo_n, mix_p, mix_n, current) = fit.waveforms(
        folder / "model_quad.dat", ["v(quad_drive)", "v(xdut.lo_p)", "v(xdut.lo_n)", "v(xdut.mix_p)", "v(xdut.mix_n)", "i(vsup)"])
    stop = time_axis[-1]
    window = (stop - 1 / fit.IF_HZ, stop)
    drive_amplitude = abs(fit.tones(time_axis, drive, [fit.RF_HZ], *window)[0])
    at_mix = [fit.IF_HZ, 2 * fit.IF_HZ, 3 * fit.IF_HZ, fit.LO_HZ, fit.RF_HZ, fit.RF_HZ + fit.LO_HZ, 2 * fit.LO_HZ]
    mix_if = abs(fit.tones(time_axis, mix_p - mix_n, at_mix, *window)[0])
    if drive_amplitude <= 0:
        raise MeasureError("the quad drive is zero")
    start = stop - 5 / fit.LO_HZ
    both_high = (lo_p > supply / 2) & (lo_n > supply / 2)
    overlap = fit.time_fraction(time_axis, both_high, start, stop)
    return mix_if / drive_amplitude, overlap, -fit.mean_over(time_axis, current, start, stop)


def step_gains(time_axis, stimulus, signal_in, signal_out, frequency, periods):
    """Input and output amplitudes over the last periods of every step of a stepped tone."""
    rows = []
    harmonics = [frequency * k for k in (1, 2, 3)]
    for start, stop, level in fit.plateaus(time_axis, stimulus, periods / frequency):
        window = (stop - periods / frequency, stop)
        amplitude_in = abs(fit.tones(time_axis, signal_in, harmonics, *window)[0]) if signal_in is not None else level
        amplitude_out = abs(fit.tones(time_axis, signal_out, harmonics, *window)[0])
        rows.append((stop, level, amplitude_in, amplitude_out))
    return rows


def chain_intercept(folder):
    """Two-tone intercept of the low-range IF chain, as a tone amplitude at the mixer output, and the product slope."""
    levels = []
    for run in (1, 2):
        time_axis, (mix_p, mix_n, if_p, if_n) = fit.waveforms(
            folder / f"model_twotone_{run}.dat", ["v(xa.mix_p)", "v(xa.mix_n)", "v(if_p)", "v(if_n)"])
        drive = twotone.spectrum(time_axis, mix_p - mix_n, twotone.TONES_HZ, *twotone.WINDOW)
        if np.any(drive <= 0):
            raise MeasureError("a two-tone drive at the mixer output is zero")
        levels.append((float(np.mean(20 * np.log10(drive))), *twotone.read_level(time_axis, if_p - if_n)))
    _, intercepts, slopes = twotone.intercept(levels)
    return 10 ** (float(np.mean(intercepts)) / 20), float(np.mean(slopes))


def compression_figures(folder, mix_if_ohms, low_intercept):
    """Input limits of the transconductor (pin volts) and of the VGA in each range (mixer-output volts).

    The low range also gets the knee that gives its limit the intercept
    of the two-tone block run.
    """
    time_axis, (amplitude, pin, mix_p, mix_n) = fit.waveforms(
        folder / "model_rf.dat", ["v(rf_amp)", "v(rf_in)", "v(xa.mix_p)", "v(xa.mix_n)"])
    steps = step_gains(time_axis, amplitude, pin, mix_p - mix_n, fit.RF_HZ, 5)
    if len(steps) < 4:
        raise MeasureError(f"{len(steps)} RF steps, not 5")
    pins = np.array([row[2] for row in steps])
    _, rf_limit = fit.tanh_limit(pins, np.array([row[3] for row in steps]) / pins)

    time_axis, (amplitude, range_level, if_p, if_n) = fit.waveforms(
        folder / "model_if.dat", ["v(if_amp)", "v(range)", "v(if_p)", "v(if_n)"])
    steps = step_gains(time_axis, amplitude, None, if_p - if_n, fit.IF_HZ, 1)
    chosen = {}
    for high in (False, True):
        chosen[high] = [row for row in steps if (np.interp(row[0], time_axis, range_level) > range_level.max() / 2) == high]
        if len(chosen[high]) < 4:
            raise MeasureError(f"{len(chosen[high])} IF steps in the {'high' if high else 'low'} range, not 5")
    currents = {high: np.array([row[1] for row in rows]) for high, rows in chosen.items()}
    gains = {high: np.array([row[3] for row in rows]) / currents[high] for high, rows in chosen.items()}
    _, high_limit = fit.tanh_limit(currents[True] * mix_if_ohms, gains[True])
    low_limit, low_knee, _ = fit.knee_limit(currents[False] * mix_if_ohms, gains[False], low_intercept)
    return rf_limit, low_limit, low_knee, high_limit


def circuit_gain(folder):
    """Conversion gain of the whole circuit over its last two IF periods."""
    time_axis, (pin, if_p, if_n) = fit.waveforms(folder / "model_conversion.dat", ["v(rf_in)", "v(if_p)", "v(if_n)"])
    window = (time_axis[-1] - 2 / fit.IF_HZ, time_axis[-1])
    at_pin = [fit.RF_HZ, fit.LO_HZ, 2 * fit.LO_HZ - fit.RF_HZ, fit.IF_HZ, 2 * fit.LO_HZ, fit.RF_HZ + fit.LO_HZ, 2 * fit.RF_HZ]
    at_output = [fit.IF_HZ, 2 * fit.IF_HZ, 3 * fit.IF_HZ, fit.LO_HZ, fit.RF_HZ]
    rf = abs(fit.tones(time_axis, pin, at_pin, *window)[0])
    output = abs(fit.tones(time_axis, if_p - if_n, at_output, *window)[0])
    return 20 * math.log10(output / rf)


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

def parameters(static, chain, quad, limits):
    common, gains, admittances, static_noise, quad_static = static
    mix, vga, chain_noise = chain
    quad_if, _, idd = quad
    rf_limit, low_limit, low_knee, high_limit = limits

    # quad: IF current at the mixer output against the static RF current, for one current into its sources
    commutation = fit.commutation(quad_if / abs(mix[fit.IF_HZ]), abs(quad_static) / abs(mix[fit.RF_HZ]))

    # transconductor: mixer-output volts per pin volt over the load that the quad drives at RF
    gm_rf = float(np.mean([abs(gain) for gain in gains.values()])) / abs(mix[fit.RF_HZ])
    admittance = complex(np.mean(list(admittances.values())))
    r_mix, c_mix = fit.parallel_rc(mix[fit.IF_HZ], fit.IF_HZ)

    # VGA: Norton current per volt of mixer output, and the output admittance over vctl
    gm = {}
    for level, points in vga.items():
        gm[level] = float(np.median([abs(gain / ohms) for _, gain, ohms in points]))
    high = sorted(vga[1], key=lambda point: point[0])
    admittance_out = [1 / ohms for _, _, ohms in high]
    g_fix, k_tri, v_on, v_soft = fit.fit_output_conductance([point[0] for point in high], [y.real for y in admittance_out])
    c_out = max(admittance_out[-1].imag, 0.0) / (2 * math.pi * fit.IF_HZ)

    factors = noise.nf_dsb(static_noise, *chain_noise, commutation)
    return {
        "f_if": fit.IF_HZ,
        "g_in": admittance.real, "b_in": admittance.imag,
        "vn_psd": fit.input_noise_psd(max(factors), admittance),
        "gm_rf": gm_rf, "v_rf_sat": rf_limit, "commutation": commutation,
        "r_mix": r_mix, "c_mix": c_mix,
        "gm_high": gm[1], "gm_low": gm[0], "v_sat_high": high_limit, "v_sat_low": low_limit, "knee_low": low_knee,
        "g_fix": g_fix, "k_tri": k_tri, "v_on": v_on, "v_soft": v_soft, "c_out": c_out,
        "v_cm": common, "idd": idd,
    }, 10 * math.log10(max(factors))


# ----------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------

def model_figures(text, folder):
    idd = fit.tagged(text, "op", 1)[0][0]
    sweep = fit.tagged(text, "gain")
    if len(sweep[0]) != 5:
        raise MeasureError("'gain' lines need range, vctl, gain and S11")
    high = sorted((row for row in sweep if row[0] == 1), key=lambda row: row[1])
    low = sorted((row for row in sweep if row[0] == 0), key=lambda row: row[1])
    if len(high) < 2 or len(low) < 2:
        raise MeasureError("the model sweep lacks a range")
    frequency, inoise, _ = noise_rows(text, ("model",))[0]
    noise_factor = 1 + inoise ** 2 / (4 * fit.BOLTZMANN * fit.T0 * fit.SOURCE_OHMS)

    time_axis, (source, if_p, if_n) = fit.waveforms(folder / "model_two_tone.dat", ["v(src)", "v(if_p)", "v(if_n)"])
    window = (time_axis[-1] - 500e-9, time_axis[-1])
    tones = [138e6, 142e6, 134e6, 146e6]
    emf = fit.tones(time_axis, source, tones[:2], *window)
    output = fit.tones(time_axis, if_p - if_n, tones, *window)
    input_dbm = float(np.mean([fit.available_dbm(abs(value)) for value in emf]))
    return {
        "cg_max_db": 20 * math.log10(high[-1][2]),
        "cg_min_db": 20 * math.log10(high[0][2]),
        "cg_low_min_db": 20 * math.log10(low[0][2]),
        "s11_db": 20 * math.log10(abs(complex(high[-1][3], high[-1][4]))),
        "nf_dsb_db": 10 * math.log10(noise_factor),
        "iip3_dbm": fit.iip3_dbm(input_dbm, output[:2], output[2:]),
        "idd_ma": idd * 1e3,
    }


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main(argv=None):
    try:
        try:
            folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        except KeyError as error:
            raise MeasureError(f"{error.args[0]} is not set") from None
        prepare(folder, header, netlist)
        cpu = {}

        # block runs
        static_text, cpu["static"] = simulate(folder, "model_static")
        chain_text, cpu["chain"] = simulate(folder, "model_chain")
        _, cpu["quad"] = simulate(folder, "model_quad", ["model_quad.dat"])
        _, cpu["compression"] = simulate(folder, "model_compression", ["model_rf.dat", "model_if.dat"])
        _, cpu["twotone"] = simulate(folder, "model_twotone", ["model_twotone_1.dat", "model_twotone_2.dat"])
        static = static_figures(static_text)
        chain = chain_figures(chain_text)
        supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not math.isfinite(supply):
            raise MeasureError("SIGNOFF_VDD is not set")
        quad = quad_figures(folder, supply)
        intercept, slope = chain_intercept(folder)
        limits = compression_figures(folder, abs(chain[0][fit.IF_HZ]), intercept)

        # fit and model runs
        values, nf_blocks_db = parameters(static, chain, quad, limits)
        (folder / "model_params.spice").write_text(fit.model_card("algmix_fit", "algmix", values))
        model_text, cpu["model"] = simulate(folder, "model_behaviour", ["model_two_tone.dat"])
        model = model_figures(model_text, folder)

        # whole circuit at maximum gain
        _, cpu["circuit"] = simulate(folder, "model_conversion", ["model_conversion.dat"])
        circuit_db = circuit_gain(folder)
    except MeasureError as error:
        print(f"measure.model: {error}", file=sys.stderr)
        return 1

    runlog.emit("cg_max_db", model["cg_max_db"])
    runlog.emit("cg_circuit_db", circuit_db)
    runlog.emit("cg_error_db", abs(model["cg_max_db"] - circuit_db))
    runlog.emit("iip3_dbm", model["iip3_dbm"])
    for name in ("cg_min_db", "cg_low_min_db", "s11_db", "nf_dsb_db", "idd_ma"):
        runlog.emit(name, model[name])
    runlog.emit("nf_blocks_db", nf_blocks_db)
    runlog.emit("gm_rf_ms", values["gm_rf"] * 1e3)
    runlog.emit("commutation", values["commutation"])
    runlog.emit("lo_overlap_pct", quad[1] * 100)
    runlog.emit("r_mix_ohm", values["r_mix"])
    runlog.emit("gm_high_ms", values["gm_high"] * 1e3)
    runlog.emit("gm_low_ms", values["gm_low"] * 1e3)
    runlog.emit("v_sat_low_v", values["v_sat_low"])
    runlog.emit("knee_low", values["knee_low"])
    runlog.emit("chain_ip3_v", intercept)
    runlog.emit("chain_im3_slope", slope)
    for part, seconds in cpu.items():
        print(f"cpu {part}: {seconds:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
