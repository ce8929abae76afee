# ----------------------------------------------------------------------------
# seq_tb.py : wake sequencer's self-checking bench in Icarus
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

from measure.data import MeasureError, figure

SOURCES  = [Path("rtl/wake_seq.sv"), Path("tests/seq/dac_wake_model.sv"), Path("tests/seq/wake_seq_tb.sv")]
INCLUDES = [Path("tests/seq")]
TOP      = "wake_seq_tb"

# Clock limit
# The sweep climbs the list from the nominal clock while the bench passes, or
# descends it while the bench fails, and stops at the first change.
NOMINAL_MHZ = 4.0
CLOCKS_MHZ  = [round(0.1 * step, 1) for step in range(10, 81)]
PERIOD_LINE = re.compile(r"^clock period (\S+) ns$")

# A guard against a hung process only; the benches stop on their own
# watchdogs in simulated time.
COMPILE_TIMEOUT = 120
RUN_TIMEOUT     = 300


def work_folder(name):
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(folder) if folder else Path("build") / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def run_tool(command, timeout, log, echo=True):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{command[0]} timed out after {timeout} s") from None
    except OSError as error:
        raise MeasureError(f"{command[0]}: {error}") from None
    output = result.stdout + result.stderr
    with log.open("a") as stream:
        stream.write(f"$ {' '.join(str(part) for part in command)}\n{output}")
    if echo or result.returncode != 0:
        sys.stderr.write(output)
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def count(stdout, name):
    """The bench's one count line, checked against its FAIL lines."""
    pattern = re.compile(rf"^{name} = (\d+)$")
    lines = [line.strip() for line in stdout.splitlines() if line.strip().startswith(f"{name} ")]
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} lines of {name} in the bench's output, expected 1")
    match = pattern.match(lines[0])
    if match is None:
        raise MeasureError(f"unparsed count line: {lines[0]}")
    value = int(match.group(1))
    if value == 0 and any(line.startswith("FAIL") for line in stdout.splitlines()):
        raise MeasureError(f"{name} is 0 but the bench reported a failed check")
    return value


def icarus_run(name, sources, top, options=(), echo=True, stem=None):
    """Compile and run a bench in Icarus, and return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on the path")
    for source in sources:
        if not source.is_file():
            raise MeasureError(f"{source}: missing")
    folder = work_folder(name)
    stem = stem or name
    image = folder / f"{stem}.vvp"
    log = folder / f"{stem}.log"
    log.write_text("")
    image.unlink(missing_ok=True)

    run_tool(["iverilog", "-g2012", *options, "-s", top, "-o", str(image), *map(str, sources)],
             COMPILE_TIMEOUT, log, echo)
    if not image.is_file():
        raise MeasureError(f"iverilog wrote no {image}")
    return run_tool(["vvp", "-n", str(image)], RUN_TIMEOUT, log, echo)


def icarus_count(name, sources, top, figure_name):
    """Compile and run a bench in Icarus, and return its count."""
    return count(icarus_run(name, sources, top), figure_name)


# ------------------------------------------------------------------- clock --

def bench_failures(mhz, echo):
    """The bench's failure count with its clock at mhz."""
    period = 1e3 / mhz
    options = [f"-I{folder}" for folder in INCLUDES] + [f"-P{TOP}.PERIOD={period:.3f}"]
    stdout = icarus_run("seq_tb", SOURCES, TOP, options, echo, stem=f"seq_tb_{mhz:g}MHz")

    # Period as the bench ran it
    periods = [match for line in stdout.splitlines() if (match := PERIOD_LINE.match(line.strip()))]
    if len(periods) != 1:
        raise MeasureError(f"{len(periods)} clock period lines at {mhz:g} MHz, expected 1")
    if abs(float(periods[0][1]) - period) > 1e-3:
        raise MeasureError(f"the bench ran with a {periods[0][1]} ns period, not {period:.3f} ns")

    failures = count(stdout, "failures")
    if not echo:
        checks = Counter(line.split()[1] for line in stdout.splitlines() if line.startswith("FAIL "))
        detail = ", ".join(f"{check} {number}" for check, number in sorted(checks.items()))
        print(f"seq_tb at {mhz:g} MHz ({period:.3f} ns): {failures} failures" + (f" ({detail})" if detail else ""),
              file=sys.stderr)
    return failures


def clock_limit(nominal_failures):
    """Highest listed clock in MHz with no failure, or 0 if none down the list passes."""
    start = CLOCKS_MHZ.index(NOMINAL_MHZ)
    if nominal_failures == 0:
        for index in range(start + 1, len(CLOCKS_MHZ)):
            if bench_failures(CLOCKS_MHZ[index], echo=False) > 0:
                return CLOCKS_MHZ[index - 1]
        raise MeasureError(f"the bench passes at {CLOCKS_MHZ[-1]:g} MHz, the top of the list, so its limit lies above")
    for index in range(start - 1, -1, -1):
        if bench_failures(CLOCKS_MHZ[index], echo=False) == 0:
            return CLOCKS_MHZ[index]
    return 0.0


def main():
    failures = bench_failures(NOMINAL_MHZ, echo=True)
    limit = clock_limit(failures)
    figure("failures", failures)
    figure("max_clock_mhz", limit)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"seq_tb: {error}")
