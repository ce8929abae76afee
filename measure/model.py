# ----------------------------------------------------------------------------
# model.py : model bench, block fits against the transistor wake
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys

import numpy as np

from measure.data import MeasureError, figure, read_table, run_folder
from measure.loop import loop_gain
from measure.model_spice import DECKS, ROOT, compose, environment_file, printed, pwl_source, run
from measure.reference import LSB, ideal_output
from measure.timing import first_crossing
from measure.wake import SETTLED_AFTER, request_phase, wake_time
from model import fit

LOAD_RESISTANCE  = 50e3
LOAD_CAPACITANCE = 20e-12
LADDER_PROBE     = 1e-6
BIAS_SETTLED     = 100e-9
MODEL_NAME       = "illico_dac_fit"
BOLTZMANN_OVER_Q = 8.617333262e-5
DRIVEN_PINS      = ("en_req", "en", "boost")


def corner_value(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"{name} = {value} is not a number") from None


def log(message):
    print(message, file=sys.stderr)


# ======================================================================== blocks

def ladder(folder):
    """Bit weights from each bit alone, and the output resistance at code 128."""
    output = run(compose(DECKS / "ladder.sp", folder, {"probe": LADDER_PROBE}), folder, "ladder")
    points = {marker: printed(values, ["vd", "vh", "vl"])
              for marker, values in re.findall(r"(?m)^(ladder_\w+ \d+)\s*\n((?:v[dhl] = \S+\s*\n){3})", output)}
    bits = []
    for bit in range(fit.BITS):
        point = points.get(f"ladder_bit {bit}")
        if point is None:
            raise MeasureError(f"the ladder run printed no values for bit {bit}")
        bits.append((point["vd"], point["vh"], point["vl"]))
    loaded = points.get("ladder_load 128")
    if loaded is None:
        raise MeasureError("the ladder run printed no loaded output")
    return fit.ladder_weights(bits), fit.output_resistance(bits[7][0], loaded["vd"], LADDER_PROBE)


def compensation_capacitor(folder):
    """Cc as drawn: the cap_cmim from zc to out in the buffer's netlist, simulated alone."""
    text = environment_file("SIGNOFF_NETLIST").read_text()
    block = re.search(r"(?ims)^\.subckt\s+buffer\b.*?^\.ends\b", text)
    if block is None:
        raise MeasureError("the netlist holds no subcircuit buffer")
    found = [dict(re.findall(r"(?i)\b([wl])\s*=\s*(\S+)", rest))
             for nodes, rest in re.findall(r"(?im)^x\S*\s+(\S+\s+\S+)\s+cap_cmim\b(.*)$", block[0])
             if set(nodes.lower().split()) == {"zc", "out"}]
    if len(found) != 1 or set(found[0]) != {"w", "l"}:
        raise MeasureError(f"the buffer holds {len(found)} cap_cmim from zc to out with w and l, not one")
    deck = compose(DECKS / "cap.sp", folder, {"cc_w": found[0]["w"], "cc_l": found[0]["l"]})
    capacitance = printed(run(deck, folder, "cap"), ["cc"])["cc"]
    if capacitance <= 0:
        raise MeasureError("Cc is not positive")
    return capacitance


def buffer_point(folder, boosted, cc):
    """Currents, gains and node X of the buffer at one bias, from ports and the nets x, zc."""
    deck = compose(DECKS / "buffer.sp", folder, {"boost_on": int(boosted)})
    names = ["v_out", "v_inp", "v_x", "i_buffer", "i_bias", "i_pin", "v_pin", "r_heavy", "v_heavy"]
    values = printed(run(deck, folder, "buffer"), names)
    columns = ["frequency"] + [f"{name}_{part}" for name in ("tv", "ti", "out", "x", "zc", "fb", "inp", "inject")
                               for part in ("re", "im")]
    table = read_table(folder / "buffer_ac.txt", columns)

    def phasor(name):
        return table[f"{name}_re"] + 1j * table[f"{name}_im"]

    frequency = table["frequency"]
    gain = loop_gain(phasor("tv"), phasor("ti"))
    bandwidth = fit.unity_gain_frequency(frequency, gain)
    band = (bandwidth / 50, 2 * bandwidth)
    gm2, conductance = fit.output_stage(frequency, phasor("out"), phasor("x"), phasor("zc"), phasor("inject"),
                                        cc, 1 / LOAD_RESISTANCE, LOAD_CAPACITANCE, band)
    _, x_capacitance = fit.first_stage_node(frequency, phasor("inp") - phasor("fb"), phasor("x"), phasor("zc"),
                                            phasor("out"), cc, band)
    nulling = fit.nulling_resistance(frequency, phasor("x"), phasor("zc"), phasor("out"), cc, bandwidth / 10)

    slew_folder = folder.parent / f"{folder.name}_slew"
    slew_folder.mkdir(parents=True, exist_ok=True)
    run(compose(DECKS / "slew.sp", slew_folder, {"boost_on": int(boosted)}), slew_folder, "slew")
    slew = read_table(slew_folder / "slew.txt", ["time", "out", "inp"])
    step = first_crossing(slew["time"], slew["inp"], 0.5 * (slew["inp"][0] + slew["inp"][-1]), 0.0, rising=False)
    if step is None:
        raise MeasureError("the slew run's input never steps")

    source = values["v_heavy"] / values["r_heavy"]
    return {
        **values,
        "gm1":          2 * math.pi * bandwidth * cc,
        "gm2":          gm2,
        "g_out":        conductance,
        "gain1":        np.abs(gain[0]) * (1 / LOAD_RESISTANCE + conductance) / gm2,
        "c_x":          x_capacitance,
        "rz":           nulling,
        "tail":         fit.slew_rate(slew["time"], slew["out"], step) * cc,
        "source":       source,
        "second_stage": source - values["v_out"] / LOAD_RESISTANCE,
        "quiet":        values["i_bias"] + values["i_buffer"] - source,
    }


def bias_timing(folder, nominal, boosted, level):
    """Ramp and release time constants of the bias scale's lag, from the block's reference leg.

    The ramp's time constant gives the lag the same charge as the block (the
    area above its ramp, less that of the pin current, which the model sees
    itself). The release's is the slope of its exponential decay, which the
    loop's settle follows, and leaves out the block's delay before it.
    """
    run(compose(DECKS / "bias.sp", folder), folder, "bias")
    table = read_table(folder / "bias.txt", ["time", "en", "boost", "i_reference", "i_pin"])
    t = table["time"]
    enable = first_crossing(t, table["en"], level, t[0])
    release = first_crossing(t, table["boost"], level, t[0], rising=False)
    disable = first_crossing(t, table["en"], level, t[0], rising=False)
    if None in (enable, release, disable) or not enable < release < disable:
        raise MeasureError("the bias run's EN and BOOST edges are missing or out of order")

    ratio = boosted["i_bias"] / nominal["i_bias"]
    scale = table["i_reference"] / nominal["i_bias"]
    target = table["i_pin"] / nominal["i_pin"] * (1 + (ratio - 1) * ((table["boost"] > level) & (t > enable)))
    boosted_end = release - BIAS_SETTLED
    tau_ramp = fit.step_deficit(t, scale, enable, boosted_end) - fit.step_deficit(t, target, enable, boosted_end)
    if tau_ramp <= 0:
        raise MeasureError("the bias ramps ahead of its pin current")

    settled = float(np.mean(scale[(t > disable - BIAS_SETTLED) & (t < disable)]))
    tau_release = fit.decay_time_constant(t, scale, release, float(np.interp(release, t, scale)), settled)
    return ratio, tau_ramp, tau_release


# ===================================================================== fitting

def parameters(weights, ladder_resistance, cc, nominal, boosted, timing, thermal):
    """The model's parameters, by the names in model/illico_dac.va."""
    ratio, tau_ramp, tau_release = timing
    specific, threshold, slope = fit.ekv_fit(
        (nominal["v_x"], nominal["second_stage"], nominal["gm2"]),
        (boosted["v_x"], boosted["second_stage"], boosted["gm2"]), thermal)

    def exponent(name):
        return fit.power_exponent(nominal[name], boosted[name], ratio)

    values = {f"weight{bit}": weight for bit, weight in enumerate(weights)}
    values.update({
        "r_ladder":     ladder_resistance,
        "r_pin":        nominal["v_pin"] / nominal["i_pin"],
        "i_pin_nom":    nominal["i_pin"],
        "boost_ratio":  ratio,
        "tau_ramp":     tau_ramp,
        "tau_release":  tau_release,
        "i_quiet_nom":  nominal["quiet"],
        "quiet_exp":    exponent("quiet"),
        "i_tail_nom":   nominal["tail"],
        "tail_exp":     exponent("tail"),
        "gm1_nom":      nominal["gm1"],
        "gm1_exp":      exponent("gm1"),
        "gain1":        nominal["gain1"],
        "v_x_rest":     nominal["v_x"],
        "c_x":          nominal["c_x"],
        "vos":          nominal["v_out"] - nominal["v_inp"],
        "i_source_nom": nominal["source"],
        "source_exp":   exponent("source"),
        "i_spec":       specific,
        "v_threshold":  threshold,
        "slope_factor": slope,
        "g_out_nom":    nominal["g_out"],
        "g_out_exp":    exponent("g_out"),
        "v_out_rest":   nominal["v_out"],
        "cc":           cc,
        "rz_ratio":     nominal["rz"] * fit.ekv_gm(nominal["source"], specific, slope, thermal),
    })
    return values


def write_model(path, values):
    lines = [f"* Generated by measure/model.py, fitted at corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}",
             f".model {MODEL_NAME} illico_dac"]
    lines += [f"+ {name:<13} = {value:.9g}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def fit_model(work):
    """Block simulations at the corner, and the fitted model card in work."""
    thermal = BOLTZMANN_OVER_Q * (corner_value("SIGNOFF_TEMP") + 273.15)
    level = 0.5 * corner_value("SIGNOFF_VDD_CORE")

    weights, ladder_resistance = ladder(work / "ladder")
    cc = compensation_capacitor(work / "cap")
    nominal = buffer_point(work / "buffer_nominal", False, cc)
    boosted = buffer_point(work / "buffer_boosted", True, cc)
    timing = bias_timing(work / "bias", nominal, boosted, level)

    values = parameters(weights, ladder_resistance, cc, nominal, boosted, timing, thermal)
    model = work / f"{MODEL_NAME}.inc"
    write_model(model, values)
    log(f"model parameters written to {model}")
    return model, values, nominal


# ======================================================================== wakes

def record_pin(text, signal):
    """The wake deck with one more pin saved and written."""
    for line in ("save", "wrdata wake.txt"):
        text, count = re.subn(rf"(?im)^({line}[ \t].*\S)[ \t]*$", rf"\1 v({signal})", text)
        if count != 1:
            raise MeasureError(f"the wake deck has {count} {line} lines, not one")
    return text


def transistor_wake(folder):
    """The wake bench's deck as it stands, with EN recorded as well."""
    folder.mkdir(parents=True, exist_ok=True)
    run(record_pin(compose(ROOT / "benches" / "wake.sp", folder), "en"), folder, "wake")
    return read_table(folder / "wake.txt", ["time", "vout", "clk", "en_req", "en", "boost", "ready"])


def sequence(folder, release=1.0):
    """The sequencer alone, with the request dropped at release (s)."""
    folder.mkdir(parents=True, exist_ok=True)
    run(compose(DECKS / "sequence.sp", folder, {"t_release": f"{release:.9g}"}, netlist=False), folder, "sequence")
    return read_table(folder / "sequence.txt", ["time", "clk", "en_req", "en", "boost", "ready"])


def write_drive(folder, drive):
    """EN_REQ, EN and BOOST of a recorded run as PWL sources in drive.inc."""
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join(pwl_source(f"v{pin}", pin, drive["time"], drive[pin]) for pin in DRIVEN_PINS)
    (folder / "drive.inc").write_text(f"* Generated by measure/model.py from a recorded run\n{text}\n")


def model_wake(folder, model, drive, code=128):
    """The model's wake with EN_REQ, EN and BOOST replayed from a recorded run.

    The model does not run beside the sequencer in d_cosim, because Icarus
    cannot take back a step that ngspice rejects: at slow the model's first
    step after EN was rejected, and BOOST's rise was lost with it.
    """
    write_drive(folder, drive)
    deck = compose(DECKS / "wake_model.sp", folder, {"code": code}, netlist=False, model=model)
    run(deck, folder, "wake_model", regular=True)
    return read_table(folder / "wake_model.txt", ["time", "vout", "en_req", "en", "boost"])


def request(table):
    """The request's rise and its phase after the last rising clock edge."""
    return request_phase(table["time"], table["clk"], table["en_req"], 0.5 * np.max(table["clk"]))


def wake_figures(table, start, level):
    t = table["time"]
    release = first_crossing(t, table["boost"], level, start, rising=False)
    if release is None:
        raise MeasureError("boost never falls")
    return {
        "t_wake":     wake_time(t, table["vout"], start),
        "boost_fall": release - start,
        "settled":    float(np.interp(start + SETTLED_AFTER, t, table["vout"])),
    }


# ====================================================================== records

def provenance(script):
    """Comment lines that name the run behind a record: script, corner, run folder and commit."""
    def git(*arguments):
        done = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
        if done.returncode != 0:
            raise MeasureError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changes = git("--no-optional-locks", "status", "--porcelain", "--untracked-files=no")
    changed = ", with uncommitted changes" if changes else ""
    folder = run_folder().resolve()
    if folder.is_relative_to(ROOT):
        folder = folder.relative_to(ROOT)
    return [f"# Generated by measure/{script}.py at corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}",
            f"# Run folder {folder}",
            f"# Project at commit {commit}{changed}"]


# ========================================================================= main

def main():
    work = run_folder()
    level = 0.5 * corner_value("SIGNOFF_VDD_CORE")
    model, values, nominal = fit_model(work)

    recorded = transistor_wake(work / "wake_transistor")
    start, phase = request(recorded)
    transistors = wake_figures(recorded, start, level)
    behaviour = wake_figures(model_wake(work / "wake_model", model, recorded), start, level)
    if abs(transistors["boost_fall"] - behaviour["boost_fall"]) > 1e-9:
        raise MeasureError("the replayed BOOST falls apart from the recorded one")

    error_pct = abs(behaviour["t_wake"] - transistors["t_wake"]) / transistors["t_wake"] * 100
    figure("wake_error_pct", error_pct, 4)
    figure("t_wake_transistor_us", transistors["t_wake"] * 1e6, 4)
    figure("t_wake_model_us", behaviour["t_wake"] * 1e6, 4)
    figure("t_boost_fall_us", transistors["boost_fall"] * 1e6, 4)
    figure("en_req_phase_ns", phase * 1e9, 4)
    figure("midcode_error_lsb", abs(behaviour["settled"] - ideal_output(128)) / LSB, 4)
    figure("midcode_error_transistor_lsb", abs(transistors["settled"] - ideal_output(128)) / LSB, 4)

    figure("msb_weight", values["weight7"], 6)
    figure("ladder_kohm", values["r_ladder"] / 1e3, 4)
    figure("cc_pf", values["cc"] * 1e12, 4)
    figure("boost_ratio", values["boost_ratio"], 4)
    figure("tau_ramp_ns", values["tau_ramp"] * 1e9, 4)
    figure("tau_release_ns", values["tau_release"] * 1e9, 4)
    figure("tail_ua", values["i_tail_nom"] * 1e6, 4)
    figure("gm1_us", values["gm1_nom"] * 1e6, 4)
    figure("source_ua", values["i_source_nom"] * 1e6, 4)
    figure("gm2_us", nominal["gm2"] * 1e6, 4)
    figure("rz_kohm", nominal["rz"] / 1e3, 4)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model: {error}")
