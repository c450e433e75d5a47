import os

import numpy as np

from measure.waveform import MeasureError, column, emit, main_guard, read, run_dir

TOLERANCE_V = 10e-3
FINAL_WINDOW = 10e-9
LO_PERIOD = 1.25e-9
STEP = 10e-12
SUPPLY = "supply"


def smooth(time, signal, width=LO_PERIOD):
    """Mean over one LO period on a uniform grid, so that clock feedthrough is not taken for drift."""
    grid = np.arange(time[0], time[-1], STEP)
    samples = np.interp(grid, time, signal)
    taps = int(round(width / STEP))
    if len(samples) < 2 * taps:
        raise MeasureError("run shorter than two LO periods")
    averaged = np.convolve(samples, np.ones(taps) / taps, mode="valid")
    return grid[taps // 2:taps // 2 + len(averaged)], averaged


def ramp_end(time, supply):
    """First time the supply is within 0.1% of its final value."""
    final = supply[-1]
    if final <= 0:
        raise MeasureError("the supply never rises")
    return time[np.argmax(supply >= 0.999 * final)]


def settle_time(time, signal, start, tolerance=TOLERANCE_V):
    """Time after start from which the signal stays within tolerance of its final mean."""
    tail = time >= time[-1] - FINAL_WINDOW
    if tail.sum() < 2:
        raise MeasureError("too few samples at the end of the run")
    final = signal[tail].mean()
    outside = np.nonzero(np.abs(signal - final) > tolerance)[0]
    last = time[outside[-1]] if len(outside) else time[0]
    if last >= time[-1] - FINAL_WINDOW:
        raise MeasureError("signal has not settled by the end of the run")
    return max(last, start) - start, final


def figures(waves, operating):
    time = waves["time"]
    start = ramp_end(time, column(waves, SUPPLY))
    settle = {}
    shift = {}
    for name in waves:
        if name in ("time", SUPPLY):
            continue
        settle[name], final = settle_time(*smooth(time, waves[name]), start)
        shift[name] = abs(final - column(operating, name)[0])
    if not settle:
        raise MeasureError("no node to judge")
    result = {f"{name}_settle_ns": value * 1e9 for name, value in settle.items()}
    result["settle_ns"] = max(settle.values()) * 1e9
    result["op_shift_mv"] = max(shift.values()) * 1e3
    return result


def read_operating_point(path):
    """The op run written by wrdata: one row, with the analysis' own scale first."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise MeasureError(f"{path}: expected a header and one row")
    try:
        return {name: np.array([float(value)]) for name, value in zip(lines[0], lines[1])}
    except ValueError:
        raise MeasureError(f"{path}: not a number") from None


def main(argv):
    folder = run_dir(argv)
    waves = read(os.path.join(folder, "startup.dat"))
    operating = read_operating_point(os.path.join(folder, "startup_op.dat"))
    for name, value in figures(waves, operating).items():
        emit(name, value)


if __name__ == "__main__":
    main_guard(main)
