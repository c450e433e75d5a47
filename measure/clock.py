import os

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
        raise MeasureError(f"phases run in order for only {len(run)} pulses, need {4 * RUN_CYCLES}")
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
    run = ordered_run(events, period, float(waves["time"][-1]))
    gaps = [later[0] - earlier[1] for earlier, later in zip(run[:-1], run[1:])]
    widths = []
    for phase in range(4):
        values = [fall - rise for rise, fall, index in run[1:] if index == phase]
        if not values:
            raise MeasureError(f"no pulse of ph{phase + 1} in the ordered run")
        widths.append(float(np.mean(values)))
    return {
        "level": level,
        "period": period,
        "start": start,
        "run": run,
        "start_cycles": (run[0][0] - start) / period,
        "gap": float(min(gaps)),
        "widths": widths,
    }


def labelled(label, waves):
    try:
        return analyse(waves)
    except MeasureError as error:
        raise MeasureError(f"{label}: {error}") from None


def figures(position_waves, duty_waves):
    """All figures of the bench from the en-position runs and the 50.5% duty run."""
    if len(position_waves) != POSITIONS:
        raise MeasureError(f"expected {POSITIONS} en positions, got {len(position_waves)}")
    result = {}
    analyses = [labelled(f"en position {position}", waves) for position, waves in enumerate(position_waves)]
    for position, item in enumerate(analyses):
        result[f"start_cycles_{position}"] = item["start_cycles"]
    result["start_cycles"] = max(item["start_cycles"] for item in analyses)
    result["gap_ps"] = min(item["gap"] for item in analyses) * 1e12
    for phase in range(4):
        result[f"width_ph{phase + 1}_ps"] = float(np.mean([item["widths"][phase] for item in analyses])) * 1e12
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
    return {"start_cycles": labelled("equal-rails run", waves)["start_cycles"]}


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
