# ----------------------------------------------------------------------------
# seq_reset.py : unknown sequencer outputs in reset, in Icarus
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from measure.data import MeasureError, figure
from measure.seq_tb import icarus_count

SOURCES = [Path("rtl/wake_seq.sv"), Path("tests/seq/wake_seq_reset.sv")]
TOP     = "wake_seq_reset_tb"


def main():
    figure("unknown_outputs", icarus_count("seq_reset", SOURCES, TOP, "unknown_outputs"))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"seq_reset: {error}")
