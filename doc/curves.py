# ----------------------------------------------------------------------------
# curves.py : plots of the datasheet
# ----------------------------------------------------------------------------

import os
import tempfile

os.environ.setdefault("MPLCONFIGDIR", tempfile.mkdtemp(prefix="matplotlib-"))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

from measure.reference import LSB

SIZE = (6.4, 3.6)
TALL = (6.4, 4.4)
DPI  = 100

CORNER_COLOURS  = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
NULLING_STYLES  = {"replica": "-", "fixed": "--"}
NULLING_COLOURS = {"replica": "tab:blue", "fixed": "tab:red"}
NULLING_LABELS  = {"replica": "replica-driven Mz", "fixed": "fixed rppd"}

# Time window after EN_REQ or a code step, us
WAKE_WINDOW = (-0.2, 4.0)
STEP_WINDOW = (-0.2, 3.0)

# Error axes, LSB either side of the final value
ERROR_RANGE = 4

# Share of the figure's height kept for the run line
RUN_MARGIN = 0.035


def save(figure, path, provenance):
    """The figure with the run that made it along its bottom edge."""
    for axis in figure.axes:
        axis.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"Run: {provenance}", fontsize=7, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, RUN_MARGIN, 1, 1))
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


def error_axis(axis):
    axis.axhspan(-0.5, 0.5, color="0.85", label="0.5 LSB band")
    axis.set_ylim(-ERROR_RANGE, ERROR_RANGE)
    axis.set_ylabel("VOUT error (LSB)")


def logic_axis(axis, run, label):
    """BOOST and READY as thin traces, one above the other."""
    micro = run.time * 1e6
    for offset, trace in enumerate((run.boost, run.ready)):
        axis.plot(micro, trace / (2 * run.level) + 1.5 * offset, color="0.3", linewidth=0.8)
    axis.set_yticks([0.5, 2.0], [f"BOOST ({label})", f"READY ({label})"], fontsize=7)
    axis.set_ylim(-0.3, 2.8)


# --------------------------------------------------------------------- wake --

def wake(runs, path, provenance):
    """VOUT after EN_REQ at each corner, its error against the band, the AVDD current, and the tt logic."""
    figure, (voltage, error, supply, logic) = plt.subplots(4, 1, figsize=(6.4, 5.6), sharex=True,
                                                           gridspec_kw={"height_ratios": [3, 3, 2.2, 1.3]})
    error_axis(error)
    for corner, run in runs.items():
        micro = run.time * 1e6
        colour = CORNER_COLOURS[corner]
        voltage.plot(micro, run.vout, color=colour, label=f"{corner}, t_wake {run.wake * 1e6:.2f} us")
        error.plot(micro, (run.vout - run.final) / LSB, color=colour)
        error.axvline(run.wake * 1e6, color=colour, linestyle=":", linewidth=1)
        supply.plot(micro, run.supply * 1e6, color=colour)

    logic_axis(logic, runs["tt"], "tt")
    voltage.set_ylabel("VOUT (V)")
    voltage.legend(loc="lower right", fontsize=8)
    error.legend(loc="lower right", fontsize=8)
    supply.set_ylabel("AVDD (uA)")
    logic.set_xlabel("time after EN_REQ (us)")
    logic.set_xlim(*WAKE_WINDOW)
    save(figure, path, provenance)


def release(runs, path, provenance):
    """AVDD current after READY at each corner, against its settled value."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, run in runs.items():
        ready = run.time[np.argmax(run.ready > run.level)]
        settled = run.supply[-1]
        after = run.time >= ready - 0.5e-6
        axis.plot((run.time[after] - ready) * 1e6, run.supply[after] / settled, color=CORNER_COLOURS[corner],
                  label=f"{corner}, settled {settled * 1e6:.1f} uA")
    axis.axhspan(0.8, 1.2, color="0.85", label="within 20% of settled")
    axis.set_xlabel("time after READY (us)")
    axis.set_ylabel("AVDD current / settled")
    axis.set_xlim(-0.5, 10)
    axis.legend(loc="upper right", fontsize=8)
    save(figure, path, provenance)


def wake_nulling(runs, path, provenance):
    """The slow wake with either nulling resistor."""
    figure, (voltage, error) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    error_axis(error)
    for variant, run in runs.items():
        micro = run.time * 1e6
        colour = NULLING_COLOURS[variant]
        label = f"{NULLING_LABELS[variant]}, t_wake {run.wake * 1e6:.2f} us"
        voltage.plot(micro, run.vout, color=colour, linestyle=NULLING_STYLES[variant], label=label)
        error.plot(micro, (run.vout - run.final) / LSB, color=colour, linestyle=NULLING_STYLES[variant])
        error.axvline(run.wake * 1e6, color=colour, linestyle=":", linewidth=1)

    voltage.set_ylabel("VOUT (V)")
    voltage.legend(loc="lower right", fontsize=8, title="slow, schematic buffer", title_fontsize=8)
    error.legend(loc="lower right", fontsize=8)
    error.set_xlabel("time after EN_REQ (us)")
    error.set_xlim(*WAKE_WINDOW)
    save(figure, path, provenance)


# --------------------------------------------------------------------- step --

def step(runs, path, provenance):
    """Full-scale rising and falling steps, each from its code edge."""
    figure, (up, down) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for corner, run in runs.items():
        colour = CORNER_COLOURS[corner]
        up.plot(run.after_rise * 1e6, run.vout, color=colour, label=f"{corner}, {run.rising * 1e6:.2f} us")
        down.plot(run.after_fall * 1e6, run.vout, color=colour, label=f"{corner}, {run.falling * 1e6:.2f} us")

    up.set_ylabel("VOUT (V)")
    up.set_xlabel("time after code 0 to 255 (us)")
    down.set_xlabel("time after code 255 to 0 (us)")
    for axis in (up, down):
        axis.set_xlim(*STEP_WINDOW)
        axis.legend(loc="center right", fontsize=8, title="settled to 0.5 LSB", title_fontsize=8)
    save(figure, path, provenance)


# --------------------------------------------------------------------- loop --

def loop_gain(runs, path, provenance):
    """Magnitude and phase of the loop gain, one curve per code."""
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for code, run in runs.items():
        angle = np.degrees(np.unwrap(np.angle(run.gain)))
        line, = magnitude.semilogx(run.frequency, 20 * np.log10(np.abs(run.gain)),
                                   label=f"code {code}, PM {run.margin:.1f} deg at {run.crossover / 1e6:.2f} MHz")
        phase.semilogx(run.frequency, angle, color=line.get_color())
        phase.plot(run.crossover, run.margin - 180, "o", color=line.get_color(), markersize=4)

    magnitude.axhline(0, color="0.4", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.legend(loc="lower left", fontsize=8, title="tt, full bias", title_fontsize=8)
    phase.axhline(-180, color="0.4", linewidth=0.8)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    save(figure, path, provenance)


# ---------------------------------------------------------------- linearity --

def linearity(samples, path, provenance):
    """DNL and end-point INL of every mismatch sample, the worst one drawn on top."""
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharex=True)
    for axis, name in zip(axes, ("dnl", "inl")):
        traces = {number: getattr(sample, name) for number, sample in samples.items()}
        worst = max(traces, key=lambda number: np.max(np.abs(traces[number])))
        for values in traces.values():
            axis.plot(np.arange(256 - values.size, 256), values, color="tab:blue", linewidth=0.4, alpha=0.5)
        values = traces[worst]
        axis.plot(np.arange(256 - values.size, 256), values, color="tab:red", linewidth=0.8)
        handles = [Line2D([], [], color="tab:blue", linewidth=0.6, label=f"{len(traces)} samples at tt"),
                   Line2D([], [], color="tab:red", linewidth=0.8,
                          label=f"sample {worst}, worst |{name.upper()}| {np.max(np.abs(values)):.3f} LSB")]
        axis.legend(handles=handles, loc="upper right", fontsize=7)
        axis.set_ylabel(f"{name.upper()} (LSB)")
        axis.set_xlabel("code")
        axis.set_xlim(0, 255)
        extent = np.max(np.abs(np.concatenate(list(traces.values()))))
        axis.set_ylim(-1.6 * extent, 1.6 * extent)
    save(figure, path, provenance)


# ------------------------------------------------------------------ nulling --

def pm_bias(margins, path, provenance):
    """Phase margin at code 0 against bias, both nulling variants at each corner."""
    figure, axis = plt.subplots(figsize=SIZE)
    percent, limit = margins.percent, margins.limit
    for (variant, corner), values in margins.values.items():
        axis.semilogx(percent, values, color=CORNER_COLOURS[corner], linestyle=NULLING_STYLES[variant], marker=".")
    axis.axhline(limit, color="tab:red", linestyle=":", linewidth=1)
    axis.set_ylim(bottom=limit - 5)

    corners = list(dict.fromkeys(corner for _, corner in margins.values))
    variants = list(dict.fromkeys(variant for variant, _ in margins.values))
    handles = [Line2D([], [], color=CORNER_COLOURS[corner], label=corner) for corner in corners]
    handles += [Line2D([], [], color="0.3", linestyle=NULLING_STYLES[variant], label=NULLING_LABELS[variant])
                for variant in variants]
    handles.append(Line2D([], [], color="tab:red", linestyle=":", label=f"limit {limit:g} deg"))
    axis.legend(handles=handles, loc="lower right", fontsize=8, ncol=2)
    axis.set_xticks(percent, [f"{value:g}" for value in percent])
    axis.minorticks_off()
    axis.set_xlabel("bias current (% of nominal)")
    axis.set_ylabel("phase margin at code 0 (deg)")
    save(figure, path, provenance)


# -------------------------------------------------------------------- model --

def wake_codes(records, path, provenance):
    """The model's wake time at every code, with the transistor runs at tt."""
    record, transistors = records
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(record["code"], record["t_wake_us"], color="tab:blue", linewidth=1.0,
              label="model fitted at tt, extracted buffer")
    axis.plot(transistors["code"], transistors["t_wake_us"], "o", color="tab:orange", markersize=4,
              label="transistors at tt, extracted buffer")
    axis.set_xlabel("code")
    axis.set_ylabel("wake time (us)")
    axis.set_xlim(0, 255)
    low, high = np.min(record["t_wake_us"]), np.max(record["t_wake_us"])
    axis.set_ylim(0, max(4.5, 1.2 * high))
    axis.axhline(4.0, color="tab:red", linestyle=":", linewidth=1.0, label="limit 4 us")
    axis.legend(loc="lower right", fontsize=8, title=f"{low:.3f} to {high:.3f} us", title_fontsize=8)
    save(figure, path, provenance)


def current_rate(record, path, provenance):
    """Average supply current of a DAC woken for each sample."""
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(record["rate_ksps"], record["model_ua"], "-o", color="tab:blue", markersize=3,
                label="model, tt")
    measured = np.isfinite(record["transistor_ua"])
    axis.loglog(record["rate_ksps"][measured], record["transistor_ua"][measured], "s", color="tab:red",
                markersize=6, fillstyle="none", label="transistors, tt")
    axis.set_xlabel("sample rate (kS/s)")
    axis.set_ylabel("average supply current (uA)")
    axis.legend(loc="upper left", fontsize=8)
    save(figure, path, provenance)


# ----------------------------------------------------------------- supplies --

def supplies(run, path, provenance):
    """DVDD falling while the macro is awake: the detector, EN inside, VOUT and the pin current."""
    figure, (rails, output, current) = plt.subplots(3, 1, figsize=TALL, sharex=True)
    micro = (run["time"] - run["event"]) * 1e6
    rails.plot(micro, run["dvdd"], color="tab:blue", label="DVDD")
    rails.plot(micro, run["off"], color="tab:red", label="detector output")
    rails.plot(micro, run["enable"], color="tab:green", linestyle="--", label="EN inside AVDD")
    rails.set_ylabel("V")
    rails.legend(loc="center right", fontsize=7)
    output.plot(micro, run["vout"], color="tab:blue")
    output.set_ylabel("VOUT (V)")
    current.semilogy(micro, np.maximum(run["current"], 1e-12) * 1e9, color="tab:blue")
    current.axhline(100, color="tab:red", linestyle=":", linewidth=1.0, label="100 nA")
    current.set_ylabel("pin current (nA)")
    current.set_xlabel("time from DVDD's fall (us)")
    current.legend(loc="upper right", fontsize=7)
    current.set_xlim(-2, 15)
    save(figure, path, provenance)


def powerdown(decays, path, provenance):
    """VOUT after EN falls, into 50 kOhm parallel with 20 pF."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, (after, vout) in decays.items():
        axis.plot(after * 1e6, vout, color=CORNER_COLOURS[corner], label=corner)
    axis.set_xlim(-1, 10)
    axis.set_xlabel("time from EN falling (us)")
    axis.set_ylabel("VOUT (V), code 128")
    axis.legend(loc="upper right", fontsize=8)
    save(figure, path, provenance)
