import os
import sys

import numpy as np

from measure.waveform import MeasureError, column, crossings, emit, main_guard, read, run_dir

POSITIONS = 8
PHASES = ("v(ph1)", "v(ph2)", "v(ph3)", "v(ph4)")
SENSES = ("i(vsense1)", "i(vsense2)", "i(vsense3)", "i(vsense4)")
LATCHES = (("v(xdut.itrue)", "v(xdut.icomp)"), ("v(xdut.qtrue)", "v(xdut.qcomp)"))
CLOCK = "v(clkp)"
ENABLE = "v(en)"
SUPPLY_V = "v(vdd)"
SUPPLY_I = "i(vdd)"

MIN_WIDTH = 0.5  # of a quarter LO period, shorter pulses are runts
EDGE_LOW = 0.1  # of the supply, edge times run from here
EDGE_HIGH = 0.9  # to here, which is also the full-drive level
RUN_CYCLES = 4  # ordered LO cycles needed after the start
SAMPLE_LEAD = 10e-12  # latch rails are read this long before each clock edge


def pulses(time, signal, level):
    """Complete high pulses as (rise, fall) pairs; a pulse cut by either end of the record is dropped."""
    times, sense = crossings(time, signal, level)
    result = []
    rise = None
    for moment, direction in zip(times, sense):
        if direction > 0:
            rise = moment
        elif rise is not None:
            result.append((rise, moment))
            rise = None
    return result


def supply(waves):
    level = float(np.mean(column(waves, SUPPLY_V)))
    if level <= 0:
        raise MeasureError("supply voltage is not positive")
    return level


def lo_period(waves, level):
    times, sense = crossings(waves["time"], column(waves, CLOCK), level / 2)
    rises = times[sense > 0]
    if len(rises) < 3:
        raise MeasureError("fewer than three clock edges")
    return 2 * float(np.median(np.diff(rises)))


def enable_time(waves, level):
    """First rise of en through mid-supply, or the start of the record if en is high from the outset."""
    enable = column(waves, ENABLE)
    time = waves["time"]
    if enable[0] > level / 2:
        return float(time[0])
    times, sense = crossings(time, enable, level / 2)
    if not np.any(sense > 0):
        raise MeasureError("en never rises")
    return float(times[sense > 0][0])


def phase_events(waves, level):
    """Every complete pulse of the four phases, as (rise, fall, phase index from 0), in order of rise."""
    events = []
    for index, name in enumerate(PHASES):
        events += [(rise, fall, index) for rise, fall in pulses(waves["time"], column(waves, name), level / 2)]
    return sorted(events)


class NotStarted(MeasureError):
    """The phases never run in order; cycles is the record after en, a lower bound on the start."""

    def __init__(self, message, cycles=0.0):
        super().__init__(message)
        self.cycles = cycles


def ordered_run(events, period, end):
    """The pulses from which the phases follow each other in order, without overlap or runts, to the end."""
    quarter = period / 4
    first = len(events)
    for index in range(len(events) - 1, -1, -1):
        rise, fall, phase = events[index]
        if fall - rise < MIN_WIDTH * quarter:
            break
        if index + 1 < len(events):
            next_rise, _, next_phase = events[index + 1]
            if next_phase != (phase + 1) % 4 or next_rise <= fall:
                break
        first = index
    run = events[first:]
    if len(run) < 4 * RUN_CYCLES:
        raise NotStarted(f"phases run in order for only {len(run)} pulses, need {4 * RUN_CYCLES}")
    if end - run[-1][1] > period:
        raise MeasureError("phases stop before the end of the record")
    return run


def latch_difference(waves, level, start, period):
    """Least |true - complement| of either latch, read just before every clock edge from one LO cycle after start."""
    time = waves["time"]
    edges, _ = crossings(time, column(waves, CLOCK), level / 2)
    instants = edges[edges - SAMPLE_LEAD >= start + period] - SAMPLE_LEAD
    if len(instants) == 0:
        raise MeasureError("no clock edge one LO cycle after enable")
    least = np.inf
    for true, complement in LATCHES:
        difference = np.interp(instants, time, column(waves, true) - column(waves, complement))
        least = min(least, float(np.min(np.abs(difference))))
    return least / level


def window(run, period):
    """Whole LO cycles from the middle of the second pulse of the run, so every line has whole edge pairs."""
    rise, fall, _ = run[1]
    begin = (rise + fall) / 2
    cycles = int((run[-1][1] - begin) // period)
    if cycles < 1:
        raise MeasureError("no whole LO cycle in the ordered run")
    return begin, begin + cycles * period, cycles


def integrate(time, values, begin, end):
    inside = (time >= begin) & (time <= end)
    grid = np.concatenate(([begin], time[inside], [end]))
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2)


def line_capacitance(waves, run, period):
    """Charge per edge over the swing of each line, averaged over rising and falling edges."""
    time = waves["time"]
    begin, end, cycles = window(run, period)
    inside = (time >= begin) & (time <= end)
    result = []
    for voltage, current in zip(PHASES, SENSES):
        line = column(waves, voltage)[inside]
        swing = float(np.max(line) - np.min(line))
        if swing <= 0:
            raise MeasureError(f"{voltage} does not swing")
        values = column(waves, current)
        charge = integrate(time, np.clip(values, 0, None), begin, end) - integrate(time, np.clip(values, None, 0), begin, end)
        result.append(charge / 2 / cycles / swing)
    return result


def power(waves, run, period):
    time = waves["time"]
    begin, end, _ = window(run, period)
    product = column(waves, SUPPLY_I) * column(waves, SUPPLY_V)
    return -integrate(time, product, begin, end) / (end - begin)


def edge_time(time, signal, level, moment, direction):
    """10-90% time of the edge that crosses mid-supply at moment, rising (+1) or falling (-1)."""
    low, high = EDGE_LOW * level, EDGE_HIGH * level
    low_times, low_sense = crossings(time, signal, low)
    high_times, high_sense = crossings(time, signal, high)
    if direction > 0:
        before, after = low_times[(low_sense > 0) & (low_times <= moment)], high_times[(high_sense > 0) & (high_times >= moment)]
    else:
        before, after = high_times[(high_sense < 0) & (high_times <= moment)], low_times[(low_sense < 0) & (low_times >= moment)]
    if len(before) == 0 or len(after) == 0:
        return None
    return float(after[0] - before[-1])


def shape(waves, run, level):
    """Per phase: least top level, least full-drive time and mean 10-90% rise and fall over the run.

    The first and last pulses are left out, because the record may cut the tail of the last fall.
    """
    time = waves["time"]
    result = []
    for phase, name in enumerate(PHASES):
        signal = column(waves, name)
        tops, fulls, rises, falls = [], [], [], []
        for rise, fall, index in run[1:-1]:
            if index != phase:
                continue
            inside = (time >= rise) & (time <= fall)
            top = float(np.max(signal[inside])) if np.any(inside) else level / 2
            tops.append(top)
            times, sense = crossings(time[inside], signal[inside], EDGE_HIGH * level)
            ups, downs = times[sense > 0], times[sense < 0]
            fulls.append(float(downs[-1] - ups[0]) if len(ups) and len(downs) and downs[-1] > ups[0] else 0.0)
            rises.append(edge_time(time, signal, level, rise, 1))
            falls.append(edge_time(time, signal, level, fall, -1))
        if not tops:
            raise MeasureError(f"no pulse of ph{phase + 1} in the ordered run")
        if None in rises or None in falls:
            raise MeasureError(f"ph{phase + 1} does not swing from {EDGE_LOW:.0%} to {EDGE_HIGH:.0%} of the supply")
        result.append(
            {"top": min(tops), "full": min(fulls), "rise": float(np.mean(rises)), "fall": float(np.mean(falls))}
        )
    return result


def neighbour_gaps(run):
    """Least gap from the fall of each phase to the rise of the next one, indexed by the earlier phase."""
    gaps = [np.inf] * 4
    for earlier, later in zip(run[:-1], run[1:]):
        gaps[earlier[2]] = min(gaps[earlier[2]], later[0] - earlier[1])
    missing = [phase + 1 for phase in range(4) if not np.isfinite(gaps[phase])]
    if missing:
        raise MeasureError(f"no gap after ph{missing[0]} in the ordered run")
    return [float(gap) for gap in gaps]


def analyse(waves):
    """Figures of one run: start in LO cycles after en, least gap, mean width per phase, and the run itself."""
    level = supply(waves)
    period = lo_period(waves, level)
    start = enable_time(waves, level)
    before = (waves["time"] < start) & (waves["time"] >= start - period / 2)
    for index, name in enumerate(PHASES):
        if np.any(column(waves, name)[before] < level / 2):
            raise MeasureError(f"ph{index + 1} is not held high while en is low")
    events = [event for event in phase_events(waves, level) if event[0] >= start]
    end = float(waves["time"][-1])
    try:
        run = ordered_run(events, period, end)
    except NotStarted as error:
        raise NotStarted(str(error), (end - start) / period) from None
    gaps = [later[0] - earlier[1] for earlier, later in zip(run[:-1], run[1:])]
    widths = []
    for phase in range(4):
        values = [fall - rise for rise, fall, index in run[1:] if index == phase]
        if not values:
            raise MeasureError(f"no pulse of ph{phase + 1} in the ordered run")
        widths.append(float(np.mean(values)))
    return {
        "shape": shape(waves, run, level),
        "gaps": neighbour_gaps(run),
        "level": level,
        "period": period,
        "start": start,
        "run": run,
        "start_cycles": (run[0][0] - start) / period,
        "gap": float(min(gaps)),
        "gap_most": float(max(gaps[1:] or gaps)),
        "widths": widths,
    }


def labelled(label, waves):
    try:
        return analyse(waves)
    except NotStarted as error:
        raise NotStarted(f"{label}: {error}", error.cycles) from None
    except MeasureError as error:
        raise MeasureError(f"{label}: {error}") from None


def figures(position_waves, duty_waves):
    """All figures of the bench from the en-position runs and the 50.5% duty run."""
    if len(position_waves) != POSITIONS:
        raise MeasureError(f"expected {POSITIONS} en positions, got {len(position_waves)}")
    result = {}
    try:
        analyses = [labelled(f"en position {position}", waves) for position, waves in enumerate(position_waves)]
    except NotStarted as error:
        # A clock that never runs in order has not started within the record, so the record
        # length after en stands as the start count and no other figure exists.
        print(f"measure note: {error}", file=sys.stderr)
        return {"start_cycles": error.cycles}
    for position, item in enumerate(analyses):
        result[f"start_cycles_{position}"] = item["start_cycles"]
    result["start_cycles"] = max(item["start_cycles"] for item in analyses)
    result["gap_ps"] = min(item["gap"] for item in analyses) * 1e12
    for phase in range(4):
        result[f"width_ph{phase + 1}_ps"] = float(np.mean([item["widths"][phase] for item in analyses])) * 1e12
    for phase in range(4):
        label = f"ph{phase + 1}"
        result[f"gap_{label}_ps"] = min(item["gaps"][phase] for item in analyses) * 1e12
        result[f"top_{label}_v"] = min(item["shape"][phase]["top"] for item in analyses)
        result[f"full_{label}_ps"] = min(item["shape"][phase]["full"] for item in analyses) * 1e12
        result[f"rise_{label}_ps"] = float(np.mean([item["shape"][phase]["rise"] for item in analyses])) * 1e12
        result[f"fall_{label}_ps"] = float(np.mean([item["shape"][phase]["fall"] for item in analyses])) * 1e12
    result["gap_max_ps"] = max(item["gap_most"] for item in analyses) * 1e12
    result["full_ps"] = min(result[f"full_ph{phase + 1}_ps"] for phase in range(4))
    result["top_v"] = min(result[f"top_ph{phase + 1}_v"] for phase in range(4))
    result["edge_skew_ps"] = max(
        abs(item["shape"][phase]["rise"] - item["shape"][phase]["fall"]) for item in analyses for phase in range(4)
    ) * 1e12
    result["latch_diff_vdd"] = min(
        latch_difference(waves, item["level"], item["start"], item["period"]) for waves, item in zip(position_waves, analyses)
    )

    first, waves = analyses[0], position_waves[0]
    for phase, value in enumerate(line_capacitance(waves, first["run"], first["period"])):
        result[f"cap_ph{phase + 1}_ff"] = value * 1e15
    result["power_mw"] = power(waves, first["run"], first["period"]) * 1e3

    duty = labelled("50.5% duty run", duty_waves)
    for phase in range(4):
        result[f"duty_width_ph{phase + 1}_ps"] = duty["widths"][phase] * 1e12
    odd = duty["widths"][0] + duty["widths"][2]
    even = duty["widths"][1] + duty["widths"][3]
    result["duty_imbalance_ps"] = (odd - even) / 2 * 1e12
    result["duty_gap_ps"] = duty["gap"] * 1e12
    return result


def equal_figures(waves):
    """Start of the run whose latches begin with equal rails and en high."""
    try:
        return {"start_cycles": labelled("equal-rails run", waves)["start_cycles"]}
    except NotStarted as error:
        print(f"measure note: {error}", file=sys.stderr)
        return {"start_cycles": error.cycles}


def main(argv):
    equal = "--equal" in argv
    folder = run_dir([word for word in argv if word != "--equal"])
    if equal:
        result = equal_figures(read(os.path.join(folder, "clock_equal.dat")))
    else:
        positions = [read(os.path.join(folder, f"clock_{position}.dat")) for position in range(POSITIONS)]
        result = figures(positions, read(os.path.join(folder, "clock_duty.dat")))
    for name, value in result.items():
        emit(name, value)


if __name__ == "__main__":
    main_guard(main)
