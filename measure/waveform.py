import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read(path):
    """Return a dict of numpy arrays keyed by the header names, with 'time' first."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise MeasureError(f"{path}: first header column must be 'time'")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return {name: data[:, column] for column, name in enumerate(header)}


def crossings(time, signal, level):
    """Interpolated times where the signal crosses level, and +1 or -1 for rising or falling."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return times, np.where(above[index + 1], 1, -1)


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"no vector '{name}' in waveform (have {', '.join(waves)})")
    return waves[name]


def run_dir(argv):
    """The run folder: first argument, else $SIGNOFF_DIR."""
    if len(argv) > 1:
        return argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give it as an argument or set SIGNOFF_DIR")
    return folder


def emit(name, value):
    """Print one figure as 'name = number'; a non-finite figure is an error, never printed."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name}: no finite value")
    print(f"{name} = {value:.6g}")


def main_guard(function):
    """Run a measurement main; any MeasureError ends with a message and exit status 2."""
    try:
        function(sys.argv)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(2)
