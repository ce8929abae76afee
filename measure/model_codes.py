# ----------------------------------------------------------------------------
# model_codes.py : the model's wake time at every code
# ----------------------------------------------------------------------------

import os
import sys

from measure.data import MeasureError, commit, figure, run_folder
from measure.model import corner_value, fit_model, model_wake, provenance, request, sequence, wake_figures
from measure.reference import LSB, ideal_output

CODES = range(256)


def write_record(path, rows):
    lines = ["# Model wake from power-down at every code, EN and BOOST from the sequencer",
             "# (boost_cycles 2, request 10 ns after a rising clock edge); t_wake is the last",
             "# exit from 0.5 LSB of the output 15 us after the request",
             *provenance("model_codes"),
             f"# Run: make model-records at commit {commit()}; model fitted at corner "
             f"{os.environ.get('SIGNOFF_CORNER', 'unnamed')} on the extracted buffer",
             "code,t_wake_us,settled_v,error_lsb"]
    lines += [f"{code},{t_wake * 1e6:.4f},{settled:.6f},{(settled - ideal_output(code)) / LSB:.3f}"
              for code, t_wake, settled in rows]
    path.write_text("\n".join(lines) + "\n")


def main():
    work = run_folder()
    level = 0.5 * corner_value("SIGNOFF_VDD_CORE")
    model, *_ = fit_model(work)
    drive = sequence(work / "sequence")
    start, phase = request(drive)

    rows = []
    for code in CODES:
        figures = wake_figures(model_wake(work / "codes", model, drive, code), start, level)
        rows.append((code, figures["t_wake"], figures["settled"]))

    write_record(work / "model_codes.csv", rows)

    slowest = max(rows, key=lambda row: row[1])
    fastest = min(rows, key=lambda row: row[1])
    figure("t_wake_max_us", slowest[1] * 1e6, 4)
    figure("t_wake_max_code", slowest[0])
    figure("t_wake_min_us", fastest[1] * 1e6, 4)
    figure("t_wake_min_code", fastest[0])
    figure("t_wake_128_us", rows[128][1] * 1e6, 4)
    figure("en_req_phase_ns", phase * 1e9, 4)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model_codes: {error}")
