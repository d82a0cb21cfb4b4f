# ==============================================================================
# figures.py  Datasheet plots from bench runs
# ==============================================================================

import sys
from pathlib import Path

from .pattern import PATTERNS
from .plot import eye_diagram
from .post import data_eye, judged_window
from .rawfile import read


def eye(run, path, name="prbs7_10g", raw="eye.raw", title="PRBS7 at 10 Gb/s, modulator, tt, schematic"):
    pattern = PATTERNS[name]
    waves = read(Path(run) / raw)
    result = data_eye(waves, pattern)
    start, stop = judged_window(pattern, result)
    differential = waves.get("modp") - waves.get("modn")
    instant = pattern.start + result.latency + result.phase
    eye_diagram(waves.time, differential, pattern.period, instant, start, stop, path, title)
    return result


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "eye":
        print("usage: python3 -m loustak.figures eye RUN_FOLDER OUT.png", file=sys.stderr)
        sys.exit(2)
    Path(sys.argv[3]).parent.mkdir(parents=True, exist_ok=True)
    eye(sys.argv[2], sys.argv[3])
