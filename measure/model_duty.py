# ----------------------------------------------------------------------------
# model_duty.py : average supply current of a duty-cycled DAC
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

from measure.data import MeasureError, commit, figure, read_table, run_folder
from measure.model import MODEL_NAME, corner_value, fit_model, provenance, request, sequence, write_drive
from measure.model_spice import DECKS, ROOT, compose, run
from measure.supply import PINS, average
from measure.timing import first_crossing

MODEL_RATES      = (1, 2, 5, 10, 20, 50, 100)
TRANSISTOR_RATES = (1, 10, 100)
HOLD             = 1e-6
STEP_SPAN        = 2e-6
STEP             = 5e-9
STEPS_PER_PERIOD = 200
CODE             = 128


def write_steps(folder, start, end):
    """A PWL with a corner every STEP from start to end, on a node of its own."""
    times = np.arange(start, end, STEP)
    values = np.arange(times.size) % 2
    points = [f"+ {time:.9e} {value}" for time, value in zip(times, values)]
    (folder / "steps.inc").write_text("\n".join(["vsteps  steps  0  pwl(0 0", *points, "+ )"]) + "\n")


def period_current(folder, drive, start, active_end, period, model=None):
    """Average of AVDD, DVDD and IBIAS over one period from the request, and its three parts."""
    folder.mkdir(parents=True, exist_ok=True)
    write_drive(folder, drive)
    write_steps(folder, start, active_end)
    ports = "avdd 0 dvdd vrefh vrefl ibias d0 d1 d2 d3 d4 d5 d6 d7 en boost vout"
    if model is None:
        dut = [f'.include "{ROOT / "cells" / "illico_dac.spice"}"', f"xdut  {ports}  illico_dac"]
    else:
        dut = [f"ndut  {ports}  {MODEL_NAME}"]
    (folder / "dut.inc").write_text("\n".join(dut) + "\n")
    stop = start + period + STEP
    parameters = {"code": CODE, "t_stop": f"{stop:.9g}", "t_max": f"{period / STEPS_PER_PERIOD:.9g}"}
    deck = compose(DECKS / "duty.sp", folder, parameters, netlist=model is None, model=model)
    run(deck, folder, "duty", regular=model is not None)
    table = read_table(folder / "duty.txt", ["time", "en_req", "vout", *PINS])
    parts = {pin: average(table["time"], table[pin], start, start + period) for pin in PINS}
    return sum(parts.values()), parts


def write_record(path, model_rows, transistor_rows, charge):
    lines = ["# Average supply current (AVDD + DVDD + IBIAS, references excluded) of the DAC",
             "# woken for each sample: request, READY, a 1 us hold, then power-down until the",
             f"# next request; code {CODE}, boost_cycles 2. Model charge per sample {charge * 1e12:.1f} pC",
             *provenance("model_duty"),
             f"# Run: make model-records at commit {commit()}; model fitted at corner "
             f"{os.environ.get('SIGNOFF_CORNER', 'unnamed')} on the extracted buffer",
             "rate_ksps,model_ua,transistor_ua"]
    for rate in MODEL_RATES:
        transistor = f"{transistor_rows[rate] * 1e6:.4f}" if rate in transistor_rows else ""
        lines.append(f"{rate},{model_rows[rate] * 1e6:.4f},{transistor}")
    path.write_text("\n".join(lines) + "\n")


def main():
    work = run_folder()
    level = 0.5 * corner_value("SIGNOFF_VDD_CORE")
    model, *_ = fit_model(work)

    # READY from a request held high, then the request dropped a hold after it
    held = sequence(work / "sequence_held")
    start, _ = request(held)
    ready = first_crossing(held["time"], held["ready"], level, start)
    if ready is None:
        raise MeasureError("READY never rises")
    drive = sequence(work / "sequence", ready + HOLD)
    active_end = ready + HOLD + STEP_SPAN
    if 1e-3 / max(MODEL_RATES) < active_end - start:
        raise MeasureError("the shortest period ends before the DAC is powered down")

    model_rows = {}
    for rate in MODEL_RATES:
        model_rows[rate], _ = period_current(work / f"model_{rate}k", drive, start, active_end, 1e-3 / rate, model)
    transistor_rows = {}
    for rate in TRANSISTOR_RATES:
        transistor_rows[rate], parts = period_current(work / f"transistor_{rate}k", drive, start, active_end,
                                                      1e-3 / rate)
        for pin, value in parts.items():
            figure(f"{pin}_transistor_{rate}k_ua", value * 1e6, 4)

    charge = model_rows[min(MODEL_RATES)] * 1e-3 / min(MODEL_RATES)
    write_record(work / "model_duty.csv", model_rows, transistor_rows, charge)

    figure("t_ready_us", (ready - start) * 1e6, 4)
    figure("charge_per_sample_pc", charge * 1e12, 4)
    for rate in MODEL_RATES:
        figure(f"i_model_{rate}k_ua", model_rows[rate] * 1e6, 4)
    for rate in TRANSISTOR_RATES:
        figure(f"i_transistor_{rate}k_ua", transistor_rows[rate] * 1e6, 4)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model_duty: {error}")
