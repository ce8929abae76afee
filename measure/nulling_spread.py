# ----------------------------------------------------------------------------
# nulling_spread.py : spread of Rz x gm5 over bias and boost
# ----------------------------------------------------------------------------

import re
import sys

from measure.data import MeasureError, figure, run_folder
from measure.reference import LSB, VREFL

# Tag, bias scale and boost of each point the deck runs
POINTS = (
    ("s020", 0.2,  0),
    ("s030", 0.3,  0),
    ("s050", 0.5,  0),
    ("s075", 0.75, 0),
    ("s100", 1.0,  0),
    ("b100", 1.0,  1),
)
FIGURES = ("vout_dc_v", "rz_kohm", "gm5_us", "rz_gm5")

# The loop must hold code 0 at every point, else M5 leaves its operating
# region and gm5 and Rz describe no working buffer
VOUT_CODE0 = VREFL
VOUT_TOLERANCE = 3 * LSB

POINT = re.compile(r"^nulling_point bias_scale=(\S+) boost=(\S+)$")
VALUE = re.compile(r"^(\w+) = (\S+)$")


def read_points(text):
    """Figures of each point in the log, keyed by (bias scale, boost)."""
    points = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        match = POINT.match(line)
        if match:
            try:
                current = (float(match.group(1)), float(match.group(2)))
            except ValueError:
                raise MeasureError(f"point '{line}' is not numeric") from None
            if current in points:
                raise MeasureError(f"bias_scale {current[0]:g}, boost {current[1]:g} printed twice")
            points[current] = {}
            continue
        match = VALUE.match(line)
        if match and match.group(1) in FIGURES:
            if current is None:
                raise MeasureError(f"{match.group(1)} printed before any point")
            if match.group(1) in points[current]:
                raise MeasureError(f"{match.group(1)} printed twice at bias_scale {current[0]:g}, boost {current[1]:g}")
            try:
                points[current][match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)} = {match.group(2)} is not a number") from None
    return points


def products(points):
    """Rz x gm5 of every expected point, each checked for presence and sign."""
    found = {}
    for tag, scale, boost in POINTS:
        where = f"bias_scale {scale:g}, boost {boost}"
        figures = points.get((scale, boost))
        if figures is None:
            raise MeasureError(f"no point at {where}")
        for name in FIGURES:
            if name not in figures:
                raise MeasureError(f"no {name} at {where}")
        for name in ("rz_kohm", "gm5_us", "rz_gm5"):
            if not figures[name] > 0:
                raise MeasureError(f"{name} = {figures[name]:g} at {where} is not positive")
        if abs(figures["vout_dc_v"] - VOUT_CODE0) > VOUT_TOLERANCE:
            raise MeasureError(f"VOUT = {figures['vout_dc_v']:.4g} V at {where}, not code 0")
        found[tag] = figures
    return found


def spread(found):
    values = [figures["rz_gm5"] for figures in found.values()]
    return max(values) / min(values)


def main():
    log = run_folder() / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: missing")
    found = products(read_points(log.read_text()))
    for tag, figures in found.items():
        figure(f"rz_kohm_{tag}", figures["rz_kohm"], 4)
        figure(f"gm5_us_{tag}", figures["gm5_us"], 4)
        figure(f"rz_gm5_{tag}", figures["rz_gm5"], 4)
    figure("rz_gm5_spread", spread(found), 4)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"nulling_spread: {error}")
