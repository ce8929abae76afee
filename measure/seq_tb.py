# ----------------------------------------------------------------------------
# seq_tb.py : wake sequencer's self-checking bench in Icarus
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from measure.data import MeasureError, figure

SOURCES = [Path("rtl/wake_seq.sv"), Path("tests/seq/dac_wake_model.sv"), Path("tests/seq/wake_seq_tb.sv")]
TOP     = "wake_seq_tb"

# A guard against a hung process only; the benches stop on their own
# watchdogs in simulated time.
COMPILE_TIMEOUT = 120
RUN_TIMEOUT     = 300


def work_folder(name):
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(folder) if folder else Path("build") / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def run_tool(command, timeout, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{command[0]} timed out after {timeout} s") from None
    except OSError as error:
        raise MeasureError(f"{command[0]}: {error}") from None
    output = result.stdout + result.stderr
    with log.open("a") as stream:
        stream.write(f"$ {' '.join(str(part) for part in command)}\n{output}")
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


def icarus_count(name, sources, top, figure_name):
    """Compile and run a bench in Icarus, and return its count."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on the path")
    for source in sources:
        if not source.is_file():
            raise MeasureError(f"{source}: missing")
    folder = work_folder(name)
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    log.write_text("")
    image.unlink(missing_ok=True)

    run_tool(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)], COMPILE_TIMEOUT, log)
    if not image.is_file():
        raise MeasureError(f"iverilog wrote no {image}")
    stdout = run_tool(["vvp", "-n", str(image)], RUN_TIMEOUT, log)
    return count(stdout, figure_name)


def main():
    figure("failures", icarus_count("seq_tb", SOURCES, TOP, "failures"))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"seq_tb: {error}")
