# ----------------------------------------------------------------------------
# seq_flow.py : wake sequencer through ORFS, violations and slack
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from measure.data import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
LOG = WORK / "flow.log"

PLATFORM = "ihp-sg13g2"
DESIGN = "wake_seq"
CORNERS = ("slow", "fast")
CORES = 2

# The flow takes about a minute here. A hung step fails at this limit instead
# of holding CI until its own time-out.
TIME_LIMIT_S = 900

# OpenSTA reports an unconstrained design as a slack of 1e30
UNCONSTRAINED_NS = 1e20

# The kit names each Liberty file after its corner
KIT_CORNERS = ("slow", "typ", "fast")
DERATES     = {"early": 0.95, "late": 1.05}

LIBERTY      = re.compile(r"^read_liberty -corner (\S+) (\S+)$")
CONFIG_LIB   = re.compile(r"^export (\w+)_LIB_FILES\s*=\s*(.*)$")
DERATE_COUNT = re.compile(r"^wake_seq derates: (\d+)$")
DERATE       = re.compile(r"^wake_seq derate: set_timing_derate -(early|late) (\S+)$")


# ------------------------------------------------------------------- metrics --

def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise MeasureError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise MeasureError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasureError(f"{path}: {key} = {value!r} is not a number")
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {key} = {value} is not finite")
    return value


def route_violations(path):
    """Detailed-route violations left after the router's last pass."""
    count = metric(read_metrics(path), "detailedroute__route__drc_errors", path)
    if count != int(count) or count < 0:
        raise MeasureError(f"{path}: {count} is not a count of violations")
    return int(count)


def corner_slacks(path, corners=CORNERS):
    """{(check, corner): worst slack in ns} from the final report's metrics."""
    metrics = read_metrics(path)
    slacks = {}
    for check in ("setup", "hold"):
        for corner in corners:
            value = metric(metrics, f"finish__timing__{check}__ws__corner:{corner}", path)
            if abs(value) >= UNCONSTRAINED_NS:
                raise MeasureError(f"{path}: no constrained {check} path at {corner}")
            slacks[(check, corner)] = value
    return slacks


def worst(slacks, check):
    return min(value for (kind, _), value in slacks.items() if kind == check)


# ------------------------------------------------------------------ set-up --

def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    try:
        return path.read_bytes().decode()
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: not a text log ({error})") from None


def corner_libraries(text, path):
    """{corner: [Liberty file]} in the order the session read them."""
    libraries = {}
    for line in text.splitlines():
        if not line.startswith("read_liberty"):
            continue
        match = LIBERTY.match(line.rstrip())
        if not match:
            raise MeasureError(f"{path}: unparsed line {line!r}")
        libraries.setdefault(match[1], []).append(match[2])
    return libraries


def config_libraries(config=CONFIG):
    """{corner: [Liberty file name]} as the flow's configuration sets them."""
    if not Path(config).is_file():
        raise MeasureError(f"{config}: missing")
    libraries = {}
    for line in Path(config).read_text().splitlines():
        match = CONFIG_LIB.match(line.strip())
        if match:
            libraries[match[1].lower()] = [Path(name).name for name in match[2].split()]
    return libraries


def check_libraries(text, path, corners=CORNERS):
    libraries = corner_libraries(text, path)
    for corner in corners:
        if corner not in libraries:
            raise MeasureError(f"{path}: no Liberty file read for the {corner} corner")
        for library in libraries[corner]:
            name = Path(library).name
            named = set(re.split(r"[_.]", name)) & set(KIT_CORNERS)
            if named != {corner}:
                raise MeasureError(f"{path}: the {corner} corner read {name}, which is not a {corner} library")

    # The kit holds two libraries per corner, at the core's supply and at
    # 1.5 V nominal, so the corner's name alone does not fix its voltage.
    configured = config_libraries()
    for corner in corners:
        if corner not in configured:
            raise MeasureError(f"{CONFIG}: no Liberty file set for the {corner} corner")
        names = [Path(library).name for library in libraries[corner]]
        if names != configured[corner]:
            raise MeasureError(f"{path}: the {corner} corner read {', '.join(names)}, "
                               f"not {', '.join(configured[corner])} as {CONFIG.name} sets")


def derates(text, path):
    """{early or late: factor} as flow/final_report.tcl echoed them."""
    counts = [DERATE_COUNT.match(line.rstrip()) for line in text.splitlines() if line.startswith("wake_seq derates:")]
    if len(counts) != 1 or not counts[0]:
        raise MeasureError(f"{path}: no single count of derates from flow/final_report.tcl")
    lines = [line.rstrip() for line in text.splitlines() if line.startswith("wake_seq derate:")]
    if len(lines) != int(counts[0][1]):
        raise MeasureError(f"{path}: {len(lines)} derate lines under a count of {counts[0][1]}")

    found = {}
    for line in lines:
        match = DERATE.match(line)
        if not match:
            raise MeasureError(f"{path}: unparsed line {line!r}")
        if match[1] in found:
            raise MeasureError(f"{path}: a second {match[1]} derate")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}: {match[2]!r} is not a derate") from None
    return found


def check_derates(text, path):
    found = derates(text, path)
    for side, factor in DERATES.items():
        if side not in found:
            raise MeasureError(f"{path}: no {side} derate in force at the final report")
        if not math.isclose(found[side], factor, abs_tol=1e-6):
            raise MeasureError(f"{path}: the {side} derate is {found[side]:g}, not {factor:g}")


def check_set_up(path):
    """The corners' Liberty files and the derates behind the final report."""
    text = read_log(path)
    check_libraries(text, path)
    check_derates(text, path)


# ---------------------------------------------------------------------- flow --

def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise MeasureError("FLOW_HOME does not hold the ORFS Makefile")

    # The flow's own 'make lvs' fails as installed on ihp-sg13g2, so the run
    # ends with the final report and GDS.
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", "finish"]

    # A make that runs this script passes its command-line variables on
    # through MAKEFLAGS, and the flow's own make would take them as its own.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}

    # Yosys's abc hangs where TMPDIR is long. The flow runs inside WORK, because
    # OpenRCX leaves a scratch file in the current folder.
    environment["TMPDIR"] = "/tmp"
    with open(LOG, "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        process = subprocess.Popen(command, cwd=WORK, env=environment, stdout=log,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=TIME_LIMIT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise MeasureError(f"the flow ran past {TIME_LIMIT_S} s (log {LOG})") from None
    if code != 0:
        raise MeasureError(f"the flow stopped with exit code {code} (log {LOG})")


def main():
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    start = time.monotonic()
    run_flow()
    elapsed = time.monotonic() - start

    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    check_set_up(logs / "6_report.log")
    violations = route_violations(logs / "5_2_route.json")
    slacks = corner_slacks(logs / "6_report.json")

    for (check, corner), value in sorted(slacks.items()):
        print(f"{check} slack at {corner}: {value:.3f} ns", file=sys.stderr)
    print(f"flow run time: {elapsed:.0f} s", file=sys.stderr)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"seq_flow: {error}")
