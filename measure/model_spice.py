# ----------------------------------------------------------------------------
# model_spice.py : decks and ngspice runs of the model bench
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure.data import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "illico_dac.va"
OSDI = ROOT / "build" / "model" / "illico_dac.osdi"
DECKS = ROOT / "benches" / "model"

# A hung run fails here rather than holding the bench
TIME_LIMIT_S = 900

ERRORS = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|Undefined parameter|"
    r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
    r"Too (few|many) parameters|no such vector",
    re.MULTILINE)
FALLBACK = "Transient op started"

# The transistors' first operating point may need gmin stepping, the
# model's never: it has a conductance on every node
IRREGULAR = re.compile(r"singular|gmin stepping|source stepping", re.IGNORECASE)
INCLUDE = re.compile(r"(?im)^\.include[ \t]+\$ROOT/(\S+)[ \t]*$")
COSIM = re.compile(r'sim_args\s*=\s*\[\s*"\$ROOT/([^"]+)"\s*\]')


def environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    path = Path(value)
    if not path.is_file():
        raise MeasureError(f"{name}: {path} is missing")
    return path


def model_library():
    """The compiled model, which must not be older than its source."""
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing; build it with make build")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise MeasureError(f"{OSDI} is older than {SOURCE}; build it again with make build")
    return OSDI


def inline(text, seen=()):
    """Replace each .include $ROOT/... by the file's text, so that $ROOT inside it is seen too."""
    def expand(match):
        path = ROOT / match[1]
        if path in seen:
            raise MeasureError(f"{path} includes itself")
        if not path.is_file():
            raise MeasureError(f"{path}: missing")
        return inline(path.read_text(), (*seen, path))
    return INCLUDE.sub(expand, text)


def set_parameters(text, values):
    """Give each named .param its value in place."""
    for name, value in values.items():
        pattern = re.compile(rf"(?im)^(\.param\b.*?\b{re.escape(name)}\s*=\s*)(\{{[^}}]*\}}|\S+)")
        text, count = pattern.subn(lambda match: f"{match[1]}{value}", text)
        if count != 1:
            raise MeasureError(f".param {name} is defined {count} times")
    return text


def compose(template, folder, parameters=None, netlist=True, model=None, leave_out=()):
    """Deck text: the template's title, the corner's header and cells, then its body.

    leave_out names $ROOT includes to drop. A d_cosim binary is linked into
    the run folder, because ngspice lowers the case of a path in sim_args.
    """
    template = Path(template)
    if not template.is_file():
        raise MeasureError(f"{template}: missing")
    title, _, body = template.read_text().partition("\n")
    for name in leave_out:
        body, count = re.subn(rf"(?im)^\.include\s+\$ROOT/{re.escape(name)}\s*\n", "", body)
        if count != 1:
            raise MeasureError(f"{template} includes {name} {count} times, not once")
    body = set_parameters(inline(body), parameters or {})

    def link(match):
        target = ROOT / match[1]
        if not target.is_file():
            raise MeasureError(f"{target} is missing; build it with make build")
        place = Path(folder) / target.name
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f'sim_args=["./{target.name}"]'

    body = COSIM.sub(link, body).replace("$ROOT", str(ROOT))
    head = [title, f'.include "{environment_file("SIGNOFF_HEADER")}"']
    if netlist:
        head.append(f'.include "{environment_file("SIGNOFF_NETLIST")}"')
    if model is not None:
        head.append(f'.include "{model}"')
        body, count = re.subn(r"(?im)^\.control\s*$", f".control\npre_osdi {model_library()}", body)
        if count != 1:
            raise MeasureError(f"{template}: {count} .control sections, not one")
    return "\n".join(head) + "\n" + body


def run(text, folder, name, regular=False):
    """Run a deck in its own folder; returns the log.

    Any error or fallback fails, and with regular also a singular matrix or
    a stepped operating point.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)

    # Tables of an earlier run in the same folder go first, so that a run
    # which writes none fails on reading instead of passing on old data
    for table in folder.glob("*.txt"):
        table.unlink()
    try:
        with log.open("w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck}: ngspice ran past {TIME_LIMIT_S} s") from None
    output = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasureError(f"{deck}: ngspice exited with {done.returncode}; see {log}")
    error = ERRORS.search(output)
    if error:
        line = output[error.start():].split("\n", 1)[0].strip()
        raise MeasureError(f"{deck}: {line}; see {log}")
    if FALLBACK in output:
        raise MeasureError(f"{deck}: an operating point converged only by the transient fallback; see {log}")
    irregular = IRREGULAR.search(output) if regular else None
    if irregular:
        line = output[irregular.start():].split("\n", 1)[0].strip()
        raise MeasureError(f"{deck}: the operating point is not regular ({line}); see {log}")
    return output


def printed(output, names):
    """Values of 'name = value' lines that ngspice printed or measured; each must be there exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}[ \t]*=[ \t]*(\S+)", output)
        if len(found) != 1:
            raise MeasureError(f"{name} printed {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"{name} = {found[0]} is not a number") from None
    return values


def pwl_source(name, node, t, v, tolerance=1e-6):
    """A PWL voltage source through the given samples, leaving out the inner points of flat stretches."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size:
        raise MeasureError(f"{name}: fewer than two samples, or times and values differ in length")
    step = np.abs(np.diff(v)) > tolerance
    keep = np.zeros(t.size, dtype=bool)
    keep[[0, -1]] = True
    keep[1:] |= step
    keep[:-1] |= step
    times, values = t[keep], v[keep]
    rising = np.concatenate(([True], np.diff(times) > 0))
    points = [f"+ {time:.9e} {value:.6e}" for time, value in zip(times[rising], values[rising])]
    return "\n".join([f"{name}  {node}  0  pwl(", *points, "+ )"])
