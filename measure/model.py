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
from measure.model_nets import (buffer_devices, diode_devices, joined, mirror_law, mirror_net, net_capacitance,
                                replica_devices, replica_law)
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

# Width of the model's logic threshold, and the capacitance that stands for
# the enable switch's drain and the pin's wire
LOGIC_WIDTH      = 0.05
PIN_CAPACITANCE  = 10e-15

# Wake cases: code, boost_cycles, and the request 10 ns before or after a
# rising clock edge, as (t_request, phase after the last edge)
CODES   = (0, 128, 255)
BOOSTS  = (0, 2)
PHASES  = {"before": (0.99e-6, 240e-9), "after": (1.01e-6, 10e-9)}
MIDCODE = 128

# Buffer input levels of the block fit: mid-scale, and code 0 for M5's
# saturation and the output conductance there
MID_SCALE_IN = 0.95
CODE0_IN     = 0.2

# Start-charge plates: model parameter and the buffer's net of its drive
PLATES = {"c_pre5": "pre5", "c_pre6": "pre6", "c_pre7": "pre7", "c_preb": "preb"}

# Fitted parameters that the bench prints: figure, parameter, scale
FITTED = (
    ("tau_on_first_ns",      "tau_on_first",      1e9),
    ("tau_on_ns",            "tau_on",            1e9),
    ("tau_rise_first_ns",    "tau_rise_first",    1e9),
    ("tau_rise_ns",          "tau_rise",          1e9),
    ("tau_release_first_us", "tau_release_first", 1e6),
    ("release_knee",         "release_knee",      1),
    ("msb_weight",           "weight7",           1),
    ("ladder_kohm",          "r_ladder",          1e-3),
    ("cc_pf",                "cc",                1e12),
    ("tail_boost",           "tail_boost",        1),
    ("source_boost",         "source_boost",      1),
    ("tail_ua",              "i_tail_nom",        1e6),
    ("c_tail_pf",            "c_tail",            1e12),
    ("c_x_off_pf",           "c_x_off",           1e12),
    ("c_x_out_pf",           "c_x_out",           1e12),
    ("c_x_tail_pf",          "c_x_tail",          1e12),
    ("c_x_pf",               "c_x",               1e12),
    ("c_mirror_pf",          "c_mirror",          1e12),
    ("c_mirror_tail_pf",     "c_mirror_tail",     1e12),
    ("v_threshold_mirror_v", "v_threshold_mirror", 1),
    ("gm1_us",               "gm1_nom",           1e6),
    ("source_ua",            "i_source_nom",      1e6),
    ("quiet_boost",          "quiet_boost",       1),
    ("v_sat_sink_v",         "v_sat_sink",        1),
    ("g_out_us",             "g_out_nom",         1e6),
    ("v_tail_body",          "v_tail_body",       1),
    ("v_tail_off_v",         "v_tail_off",        1),
    ("beta_z_ma_per_v",      "beta_z",            1e3),
    ("v_threshold_z_v",      "v_threshold_z",     1),
    ("v_threshold_replica_v", "v_threshold_replica", 1),
    ("slope_factor_replica", "slope_factor_replica", 1),
    ("zg_rate_v_per_ns",     "zg_rate",           1e-9),
    ("c_pre5_pf",            "c_pre5",            1e12),
    ("c_pre6_pf",            "c_pre6",            1e12),
    ("c_pre7_pf",            "c_pre7",            1e12),
    ("c_preb_pf",            "c_preb",            1e12),
)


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


def mim_capacitors(folder):
    """Cc and the start-charge plates as drawn: every cap_cmim on zc in the buffer's netlist, simulated alone.

    Returns Cc, the one cap_cmim from zc to out, and the plates' sum on
    each drive net.
    """
    found = {net: [] for net in ("out", *PLATES.values())}
    for device in buffer_devices(environment_file("SIGNOFF_NETLIST").read_text()):
        nodes = {node.lower() for node in device.nodes}
        if device.model != "cap_cmim" or "zc" not in nodes or len(nodes) != 2:
            continue
        (other,) = nodes - {"zc"}
        if other not in found:
            raise MeasureError(f"a cap_cmim joins zc to {other}")
        size = dict((name.lower(), value) for name, value in re.findall(r"(?i)\b([wl])\s*=\s*(\S+)", device.line))
        if set(size) != {"w", "l"}:
            raise MeasureError(f"a cap_cmim from zc to {other} has no w and l")
        found[other].append((size["w"], size["l"]))
    if len(found["out"]) != 1:
        raise MeasureError(f"the buffer holds {len(found['out'])} cap_cmim from zc to out, not one")

    simulated = {}
    for index, size in enumerate(sorted({size for sizes in found.values() for size in sizes})):
        deck = compose(DECKS / "cap.sp", folder, {"cc_w": size[0], "cc_l": size[1]})
        simulated[size] = printed(run(deck, folder, f"cap{index}"), ["cc"])["cc"]
        if simulated[size] <= 0:
            raise MeasureError(f"the cap_cmim of {size[0]} by {size[1]} is not positive")
    plates = {}
    for parameter, net in PLATES.items():
        if not found[net]:
            raise MeasureError(f"the buffer holds no cap_cmim from zc to {net}")
        plates[parameter] = sum(simulated[size] for size in found[net])
    return simulated[found["out"][0]], plates


def buffer_level(folder, boosted, cc, plates, level):
    """Currents, gains and nodes of the buffer at one bias and input level, from ports and the nets x, zc and tail."""
    deck = compose(DECKS / "buffer.sp", folder, {"boost_on": int(boosted), "v_in": level})
    names = ["v_out", "v_inp", "v_x", "i_buffer", "i_bias", "i_pin", "v_pin", "v_tail", "v_zc", "v_zg", "v_pb",
             "v_pbb", "r_heavy", "v_heavy"]
    values = printed(run(deck, folder, "buffer"), names)
    nodes = ("tv", "ti", "out", "x", "zc", "tail", "fb", "inp", "inject")
    columns = ["frequency"] + [f"{name}_{part}" for name in nodes for part in ("re", "im")]
    table = read_table(folder / "buffer_ac.txt", columns)

    def phasor(name):
        return table[f"{name}_re"] + 1j * table[f"{name}_im"]

    frequency = table["frequency"]
    gain = loop_gain(phasor("tv"), phasor("ti"))
    bandwidth = fit.unity_gain_frequency(frequency, gain)
    band = (bandwidth / 50, 2 * bandwidth)
    gm2, conductance = fit.output_stage(frequency, phasor("out"), phasor("x"), phasor("zc"), phasor("inject"),
                                        cc, 1 / LOAD_RESISTANCE, LOAD_CAPACITANCE, band)
    nulling = fit.nulling_resistance(frequency, phasor("x"), phasor("zc"), phasor("out"), cc, bandwidth / 10, plates)
    return {
        **values,
        "loop_gain":    gain,
        "bandwidth":    bandwidth,
        "gm2":          gm2,
        "g_out":        conductance,
        "node_x":       (frequency, phasor("inp") - phasor("fb"), phasor("x"), phasor("zc"), phasor("out"),
                         phasor("tail"), band),
        "rz":           nulling,
    }


def buffer_point(folder, boosted, cc, plates):
    """The buffer at mid-scale and at code 0 at one bias, and its slew at mid-scale."""
    values = buffer_level(folder, boosted, cc, plates, MID_SCALE_IN)
    low = buffer_level(folder.parent / f"{folder.name}_code0", boosted, cc, plates, CODE0_IN)

    slew_folder = folder.parent / f"{folder.name}_slew"
    slew_folder.mkdir(parents=True, exist_ok=True)
    run(compose(DECKS / "slew.sp", slew_folder, {"boost_on": int(boosted)}), slew_folder, "slew")
    slew = read_table(slew_folder / "slew.txt", ["time", "out", "inp"])
    step = first_crossing(slew["time"], slew["inp"], 0.5 * (slew["inp"][0] + slew["inp"][-1]), 0.0, rising=False)
    if step is None:
        raise MeasureError("the slew run's input never steps")

    # At code 0 the source sees a wider VSD. Its excess over mid-scale is
    # read from the buffer's supply, because the tail and the replica keep
    # their currents.
    source = values["v_heavy"] / values["r_heavy"]
    tail = fit.slew_rate(slew["time"], slew["out"], step) * cc
    low_source = source + low["i_buffer"] - values["i_buffer"]
    return {
        **values,
        "gm1":          2 * math.pi * values["bandwidth"] * cc,
        "gain1":        np.abs(values["loop_gain"][0]) * (1 / LOAD_RESISTANCE + values["g_out"]) / values["gm2"],
        "tail":         tail,
        "source":       source,
        "second_stage": source - values["v_out"] / LOAD_RESISTANCE,
        "quiet":        values["i_bias"] + values["i_buffer"] - source - tail,
        "code0": {
            **low,
            "second_stage": low_source - low["v_out"] / LOAD_RESISTANCE,
            "gain_db":      20 * math.log10(np.abs(low["loop_gain"][0])),
        },
    }


def bias_run(folder, level):
    """The bias block's run: its turn-on at fine steps with the buffer's output, tail and zg, then the release."""
    run(compose(DECKS / "bias.sp", folder), folder, "bias")
    turn_on = read_table(folder / "bias_on.txt", ["time", "en", "boost", "i_pin", "i_main", "i_boost", "out",
                                                   "xbuf.tail", "xbuf.zg"])
    whole = read_table(folder / "bias.txt", ["time", "en", "boost", "i_boost"])
    edges = {}
    for name, table in (("turn_on", turn_on), ("whole", whole)):
        t = table["time"]
        edges[name] = (first_crossing(t, table["en"], level, t[0]), first_crossing(t, table["boost"], level, t[0]),
                       first_crossing(t, table["boost"], level, t[0], rising=False))
    enable, boost, _ = edges["turn_on"]
    release = edges["whole"][2]
    if None in (enable, boost, release, edges["whole"][0]) or not enable <= boost < release \
            or abs(edges["whole"][0] - enable) > 1e-9:
        raise MeasureError("the bias run's EN and BOOST edges are missing or out of order")

    # Each rail's current at its end, over the last 100 ns of the turn-on run
    t = turn_on["time"]
    for name in ("i_pin", "i_main", "i_boost"):
        settled = float(np.mean(turn_on[name][t > t[-1] - BIAS_SETTLED]))
        if settled <= 0:
            raise MeasureError(f"{name} is not positive at the end of the turn-on")
        turn_on[f"{name}_scale"] = turn_on[name] / settled
    return turn_on, whole, enable, boost, release


def bias_timing(turn_on, whole, enable, boost, release, nominal, level):
    """Lags of the bias and the boost, fitted to the passing times of the block's rails.

    Each rail is read through a PMOS finger on pb or pbb. The turn-on and
    the boost's rise are fitted to their 10%, 50% and 90% times, driven by
    the pin current that the model's lags see: the measured source's
    current into the model's pin, whose capacitance discharges at EN. The
    release is fitted to its times from 10% to 90%, from BOOST's fall.
    """
    t = turn_on["time"]
    r_pin = nominal["v_pin"] / nominal["i_pin"]
    timing = {}
    for name, edge, current, gated in (("on", enable, "i_main", False), ("rise", boost, "i_boost", True)):
        block = fit.passing_times(t, turn_on[f"{current}_scale"], edge, 0.0, 1.0)
        grid = np.arange(t[0], edge + 4 * block[-1], block[0] / 400)
        on = fit.logic_level(np.interp(grid, t, turn_on["en"]), level, LOGIC_WIDTH)
        target = fit.pin_scale(grid, np.interp(grid, t, turn_on["i_pin"]), on, r_pin, PIN_CAPACITANCE,
                               nominal["i_pin"], corner_value("SIGNOFF_VDD"))
        first, rest, fitted = fit.fit_cascade(grid, target * (grid >= edge if gated else 1.0), block, edge,
                                              fit.SWING)
        timing[name] = (first, rest, fit.SHARES, block, fitted)

    # The rail carries no current once released. Its lags are the rise's.
    t = whole["time"]
    boosted = float(np.interp(release, t, whole["i_boost"]))
    block = np.array([fit.passing_time(t, whole["i_boost"], release, boosted, 0.0, share)
                      for share in fit.RELEASE_SHARES])
    if np.any(np.diff(block) <= 0):
        raise MeasureError("the release's passing times are out of order")
    grid = np.arange(release - block[0], t[-1], block[0] / 20)
    release_time, knee, fitted = fit.fit_release(grid, block, release, timing["rise"][1])
    timing["release"] = (release_time, knee, fit.RELEASE_SHARES, block, fitted)
    return timing


def tail_capacitance(turn_on, enable, values, devices_alone):
    """Capacitance that the tail current charges before the pair conducts, from the bias run.

    The tail current follows the two rails. Until the pair conducts (5% by
    the model's tail law) it charges the tail node alone. Where the pair
    already conducts at EN, because the tail floats up to its level in
    power-down (fast), no such phase exists, and the tail net's devices
    simulated alone give the capacitance instead.
    """
    t = turn_on["time"]
    tail_current = values["i_tail_nom"] * (turn_on["i_main_scale"]
                                           + (values["tail_boost"] - 1) * turn_on["i_boost_scale"])
    gap = turn_on["xbuf.tail"] - turn_on["out"]
    threshold = values["v_tail_rest"] + values["v_tail_slope"] * math.log(0.05)
    if float(np.interp(enable, t, gap)) >= threshold:
        return devices_alone
    conducting = np.nonzero((t > enable) & (gap >= threshold))[0]
    if conducting.size == 0:
        raise MeasureError("the pair never conducts in the bias run")
    return fit.charging_capacitance(t, tail_current, turn_on["xbuf.tail"], enable, t[conducting[0]])


def replica_rate(turn_on, enable, values, thermal):
    """Rate of zg at unit source scale, fitted to zg's rise in the bias run under the model's replica law.

    The replica follows both rails as the output stage does.
    """
    t = turn_on["time"]
    scale = turn_on["i_main_scale"] + (values["source_boost"] - 1) * turn_on["i_boost_scale"]

    def share(gate):
        return fit.replica_share(gate, values["v_zg_rest"], values["v_threshold_replica"],
                                 values["slope_factor_replica"], thermal)

    return fit.fit_replica_rate(t, scale, turn_on["xbuf.zg"], enable, share)


def node_capacitances(work, nominal, values, thermal):
    """The mirror's law, and the capacitances of X and of the mirror's gate, from their devices alone.

    Every other net sits at its level in the nominal operating point. X is
    swept from 0 to M5's threshold with the output, zc and the tail keeping
    their distance to it, because they rise with X in the wake. The mirror's
    gate is swept from 0 to its rest voltage.
    """
    devices = buffer_devices(environment_file("SIGNOFF_NETLIST").read_text())
    gate = mirror_net(devices)
    half = 0.5 * values["i_tail_nom"]
    specific, threshold, slope, rest_gate = mirror_law(work / "mirror", diode_devices(devices, gate), gate,
                                                       (half, half * values["tail_boost"]), thermal)

    tail_group = joined(devices, "tail")
    vdd = corner_value("SIGNOFF_VDD")
    rest = {"avss": 0.0, "avdd": vdd, "en": vdd, "enb": 0.0, "inp": nominal["v_inp"], "inn": nominal["v_out"],
            "out": nominal["v_out"], "x": nominal["v_x"], "zc": nominal["v_zc"], "zg": nominal["v_zg"],
            "pb": nominal["v_pb"], "pbb": nominal["v_pbb"], "tail": nominal["v_tail"], gate: rest_gate}
    riding = {"out", "inn", "zc"} | tail_group
    x = net_capacitance(work / "node_x", devices, "x", rest, riding, tail_group, values["v_threshold"])
    mirror = net_capacitance(work / "node_mirror", devices, gate, rest, set(), tail_group, rest_gate)
    tail = net_capacitance(work / "node_tail", devices, "tail", rest, tail_group - {"tail"}, tail_group,
                           nominal["v_tail"])
    return {
        "i_spec_mirror":       specific,
        "v_threshold_mirror":  threshold,
        "slope_factor_mirror": slope,
        "c_x_off":             x["c_ground"],
        "c_x_out":             x["c_out"],
        "c_x_tail":            x["c_tail"],
        "c_mirror":            mirror["c_ground"] + mirror["c_out"] + mirror["c_own"],
        "c_mirror_tail":       mirror["c_tail"],
        "c_tail_alone":        tail["c_total"],
    }


def replica_stack(work, nominal, boosted, thermal):
    """EKV law of the replica's diode stack on zg, from its devices alone."""
    devices = buffer_devices(environment_file("SIGNOFF_NETLIST").read_text())
    threshold, slope = replica_law(work / "replica", replica_devices(devices), "zg",
                                   (nominal["v_zg"], boosted["v_zg"]), thermal)
    return {"v_threshold_replica": threshold, "slope_factor_replica": slope}


# ===================================================================== fitting

def ratio(nominal, boosted, name):
    """A branch's boosted over unboosted value, which the model takes as at least 1."""
    value = boosted[name] / nominal[name]
    if value < 1:
        raise MeasureError(f"the boost lowers {name} ({value:.3g})")
    return value


def parameters(weights, ladder_resistance, cc, nominal, boosted, timing, thermal):
    """The model's parameters, by the names in model/illico_dac.va."""
    specific, threshold, slope = fit.ekv_fit(
        (nominal["v_x"], nominal["second_stage"], nominal["gm2"]),
        (boosted["v_x"], boosted["second_stage"], boosted["gm2"]), thermal)
    tail_boost = ratio(nominal, boosted, "tail")
    source_boost = ratio(nominal, boosted, "source")
    v_pair = 0.5 * nominal["tail"] / nominal["gm1"]
    tail_rest, tail_slope = fit.tail_node((nominal["v_tail"], nominal["v_out"]),
                                          (boosted["v_tail"], boosted["v_out"]), tail_boost, v_pair)

    # M5's saturation from the output conductance at code 0, less the
    # channel-length modulation that the mid-scale points give
    g_out_exp = fit.power_exponent(nominal["g_out"], boosted["g_out"], source_boost)
    v_sat_sink, _ = fit.sink_saturation(
        [(point["code0"]["v_out"], point["code0"]["g_out"] - point["g_out"],
          fit.ekv_current(point["code0"]["v_x"], specific, threshold, slope, thermal))
         for point in (nominal, boosted)])

    # The tail's body effect from mid-scale to code 0, and Mz's triode law
    # from the four points' nulling resistance
    low = nominal["code0"]
    v_tail_body = ((low["v_tail"] - low["v_out"]) - (nominal["v_tail"] - nominal["v_out"])) \
        / (low["v_out"] - nominal["v_out"])
    beta_z, v_threshold_z = fit.triode_conductance(
        [(1 / point["rz"], point["v_zg"] - 0.5 * (point["v_x"] + point["v_zc"]))
         for point in (nominal, boosted, nominal["code0"], boosted["code0"])])

    values = {f"weight{bit}": weight for bit, weight in enumerate(weights)}
    values.update({
        "r_ladder":          ladder_resistance,
        "r_pin":             nominal["v_pin"] / nominal["i_pin"],
        "c_pin":             PIN_CAPACITANCE,
        "i_pin_nom":         nominal["i_pin"],
        "v_logic":           LOGIC_WIDTH,
        "swing":             fit.SWING,
        "tau_on_first":      timing["on"][0],
        "tau_on":            timing["on"][1],
        "tau_rise_first":    timing["rise"][0],
        "tau_rise":          timing["rise"][1],
        "tau_release_first": timing["release"][0],
        "release_knee":      timing["release"][1],
        "tail_boost":        tail_boost,
        "source_boost":      source_boost,
        "quiet_boost":       ratio(nominal, boosted, "quiet"),
        "i_quiet_nom":       nominal["quiet"],
        "i_tail_nom":        nominal["tail"],
        "gm1_nom":           nominal["gm1"],
        "gm1_exp":           fit.power_exponent(nominal["gm1"], boosted["gm1"], tail_boost),
        "gain1":             nominal["gain1"],
        "v_tail_rest":       tail_rest,
        "v_tail_slope":      tail_slope,
        "v_tail_body":       v_tail_body,
        "v_x_rest":          nominal["v_x"],
        "vos":               nominal["v_out"] - nominal["v_inp"],
        "i_source_nom":      nominal["source"],
        "i_spec":            specific,
        "v_threshold":       threshold,
        "slope_factor":      slope,
        "v_sat_sink":        v_sat_sink,
        "g_out_nom":         nominal["g_out"],
        "g_out_exp":         g_out_exp,
        "v_out_rest":        nominal["v_out"],
        "cc":                cc,
        "beta_z":            beta_z,
        "v_threshold_z":     v_threshold_z,
        "v_zg_rest":         nominal["v_zg"],
    })
    return values


def write_model(path, values):
    lines = [f"* Generated by measure/model.py, fitted at corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}",
             f".model {MODEL_NAME} illico_dac"]
    lines += [f"+ {name:<17} = {value:.9g}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def fit_model(work):
    """Block simulations at the corner, and the fitted model card in work."""
    thermal = BOLTZMANN_OVER_Q * (corner_value("SIGNOFF_TEMP") + 273.15)
    level = 0.5 * corner_value("SIGNOFF_VDD_CORE")

    weights, ladder_resistance = ladder(work / "ladder")
    cc, plates = mim_capacitors(work / "cap")
    nominal = buffer_point(work / "buffer_nominal", False, cc, sum(plates.values()))
    boosted = buffer_point(work / "buffer_boosted", True, cc, sum(plates.values()))
    turn_on, whole, enable, boost, release = bias_run(work / "bias", level)
    timing = bias_timing(turn_on, whole, enable, boost, release, nominal, level)

    values = parameters(weights, ladder_resistance, cc, nominal, boosted, timing, thermal)
    values.update(plates)
    values.update(node_capacitances(work, nominal, values, thermal))
    values.update(replica_stack(work, nominal, boosted, thermal))
    values["v_tail_off"] = float(turn_on["xbuf.tail"][0])
    values["zg_rate"] = replica_rate(turn_on, enable, values, thermal)

    # The couplings of X and the mirror to the tail are held apart in the
    # model, so the tail node keeps what the tail current charged less them
    values["c_tail"] = (tail_capacitance(turn_on, enable, values, values.pop("c_tail_alone"))
                        - values["c_x_tail"] - values["c_mirror_tail"])
    if values["c_tail"] <= 0:
        raise MeasureError("the tail node's capacitance less its couplings to X and the mirror is not positive")
    frequency, v_diff, v_x, v_zc, v_out, v_tail, band = nominal["node_x"]
    _, values["c_x"] = fit.first_stage_node(frequency, v_diff, v_x, v_zc, v_out, cc, band,
                                            ((values["c_x_out"], v_out), (values["c_x_tail"], v_tail)),
                                            sum(plates.values()))
    model = work / f"{MODEL_NAME}.inc"
    write_model(model, values)
    log(f"model parameters written to {model}")
    return model, values, nominal, timing


# ======================================================================== wakes

def record_pin(text, signal):
    """The wake deck with one more pin saved and written."""
    for line in ("save", "wrdata wake.txt"):
        text, count = re.subn(rf"(?im)^({line}[ \t].*\S)[ \t]*$", rf"\1 v({signal})", text)
        if count != 1:
            raise MeasureError(f"the wake deck has {count} {line} lines, not one")
    return text


def transistor_wake(folder, code, boost_cycles, t_request):
    """The wake bench's deck at one case, with EN recorded as well."""
    folder.mkdir(parents=True, exist_ok=True)
    values = {"code": code, "boost_cycles": boost_cycles, "t_request": f"{t_request:.9g}"}
    run(record_pin(compose(ROOT / "benches" / "wake.sp", folder, values), "en"), folder, "wake")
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


# ======================================================================== cases

def cases():
    """Name, code, boost_cycles, t_request and the request's phase after its clock edge, of every case."""
    return [(f"code{code}_boost{boost}_{side}", code, boost, *PHASES[side])
            for code in CODES for boost in BOOSTS for side in PHASES]


def worst(errors):
    """The case with the largest absolute error, and that error."""
    if not errors:
        raise MeasureError("no case to compare")
    name = max(errors, key=lambda case: abs(errors[case]))
    return name, abs(errors[name])


def compare(work, model, level, name, code, boost_cycles, t_request, phase):
    """Transistor and model wake of one case."""
    recorded = transistor_wake(work / f"wake_{name}", code, boost_cycles, t_request)
    start, measured = request(recorded)
    if abs(measured - phase) > 2e-9:
        raise MeasureError(f"{name}: the request lies {measured * 1e9:.1f} ns after its clock edge, "
                           f"not {phase * 1e9:.0f} ns")
    transistors = wake_figures(recorded, start, level)
    behaviour = wake_figures(model_wake(work / f"wake_{name}_model", model, recorded, code), start, level)
    if abs(transistors["boost_fall"] - behaviour["boost_fall"]) > 1e-9:
        raise MeasureError(f"{name}: the replayed BOOST falls apart from the recorded one")
    return transistors, behaviour


# ========================================================================= main

def main():
    work = run_folder()
    level = 0.5 * corner_value("SIGNOFF_VDD_CORE")
    model, values, nominal, timing = fit_model(work)

    wakes = {}
    for name, code, boost_cycles, t_request, phase in cases():
        wakes[name] = compare(work, model, level, name, code, boost_cycles, t_request, phase)
        log(f"{name}: transistors {wakes[name][0]['t_wake'] * 1e6:.4f} us, model {wakes[name][1]['t_wake'] * 1e6:.4f} us")

    errors = {name: (behaviour["t_wake"] - transistors["t_wake"]) / transistors["t_wake"] * 100
              for name, (transistors, behaviour) in wakes.items()}
    _, error = worst(errors)
    figure("wake_error_pct", error, 4)
    for name, (transistors, behaviour) in wakes.items():
        figure(f"t_wake_{name}_transistor_us", transistors["t_wake"] * 1e6, 4)
        figure(f"t_wake_{name}_model_us", behaviour["t_wake"] * 1e6, 4)
        figure(f"wake_error_{name}_pct", abs(errors[name]), 4)

    midcode = [wakes[name] for name, code, *_ in cases() if code == MIDCODE]
    figure("midcode_error_lsb", max(abs(behaviour["settled"] - ideal_output(MIDCODE)) / LSB
                                    for _, behaviour in midcode), 4)
    figure("midcode_error_transistor_lsb", max(abs(transistors["settled"] - ideal_output(MIDCODE)) / LSB
                                               for transistors, _ in midcode), 4)

    for name, (_, _, shares, block, fitted) in timing.items():
        for share in fit.SHARES:
            figure(f"t_{name}_{round(share * 100)}_ns", block[shares.index(share)] * 1e9, 4)
        figure(f"{name}_fit_error_pct", float(np.max(np.abs(fitted / block - 1))) * 100, 4)
    for name, parameter, scale in FITTED:
        figure(name, values[parameter] * scale, 6 if parameter.startswith("weight") else 4)
    figure("gm2_us", nominal["gm2"] * 1e6, 4)
    figure("rz_kohm", nominal["rz"] / 1e3, 4)
    figure("gm2_code0_us", nominal["code0"]["gm2"] * 1e6, 4)
    figure("g_out_code0_us", nominal["code0"]["g_out"] * 1e6, 4)
    figure("loop_gain_code0_db", nominal["code0"]["gain_db"], 4)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model: {error}")
