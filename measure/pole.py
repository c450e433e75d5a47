import math
import os

import numpy as np

from measure.waveform import MeasureError, column, crossings, emit, main_guard, read, run_dir

PHASE_RATE_HZ = 3.2e9
SAMPLE_BEFORE_FALL = 10e-12
BASELINE_PHASES = 16
SKIP_PHASES = 2
FIT_PHASES = 32
MAX_RESIDUAL = 0.1
NODES = ("ip", "qp", "in", "qn")


def phase_ends(waves):
    """Falling edges of all four phases through mid-swing, in time order."""
    ends = []
    for line in range(1, 5):
        phase = column(waves, f"v(ph{line})")
        level = (phase.max() + phase.min()) / 2.0
        if phase.max() - phase.min() < 0.5:
            raise MeasureError(f"ph{line} does not switch")
        times, direction = crossings(waves["time"], phase, level)
        ends.append(times[direction < 0])
    ends = np.sort(np.concatenate(ends))
    if len(ends) < BASELINE_PHASES + FIT_PHASES:
        raise MeasureError(f"only {len(ends)} phase ends in the run")
    return ends


def stage_signal(waves, prefix):
    """Complex node voltage (I+ - I-) + j (Q+ - Q-) of one stage."""
    node = {name: column(waves, f"v({prefix}{name})") for name in NODES}
    return (node["ip"] - node["in"]) + 1j * (node["qp"] - node["qn"])


def impulse_time(waves, source):
    current = column(waves, source)
    peak = np.argmax(np.abs(current))
    if current[peak] == 0:
        raise MeasureError(f"{source} injects nothing")
    return waves["time"][peak]


def fit_pole(samples, start, count=FIT_PHASES, baseline=None):
    """Least-squares p in z[k+1] - b = p (z[k] - b) over count steps from start."""
    if baseline is None:
        baseline = 0.0
    if start < 0 or start + count + 1 > len(samples):
        raise MeasureError("fit window runs outside the samples")
    decay = samples[start:start + count + 1] - baseline
    before, after = decay[:-1], decay[1:]
    energy = np.sum(np.abs(before) ** 2)
    if energy == 0:
        raise MeasureError("no response to fit")
    pole = np.sum(np.conj(before) * after) / energy
    residual = math.sqrt(np.sum(np.abs(after - pole * before) ** 2) / energy)
    if residual > MAX_RESIDUAL:
        raise MeasureError(f"response is not one pole (residual {residual:.3f})")
    return pole


def stage_pole(waves, ends, prefix, source):
    hit = impulse_time(waves, source)
    index = int(np.searchsorted(ends, hit))
    if index < BASELINE_PHASES:
        raise MeasureError(f"{source}: fewer than {BASELINE_PHASES} phases before the impulse")
    times = ends - SAMPLE_BEFORE_FALL
    signal = stage_signal(waves, prefix)
    samples = np.interp(times, waves["time"], signal.real) + 1j * np.interp(times, waves["time"], signal.imag)
    baseline = samples[index - BASELINE_PHASES:index].mean()
    return fit_pole(samples, index + SKIP_PHASES, baseline=baseline)


def centre_mhz(pole):
    return math.atan2(pole.imag, pole.real) / (2 * math.pi) * PHASE_RATE_HZ / 1e6


STAGES = {1: "s1", 2: "s2", 3: "s3", 4: "s4"}
CODES = ("01", "10", "11")


def stage_poles(waves):
    ends = phase_ends(waves)
    return {stage: stage_pole(waves, ends, prefix, f"v(kick{stage})") for stage, prefix in STAGES.items()}


def narrowest_radius(radii):
    """Code-00 radius from codes 01, 10 and 11 of one stage.

    The two bits dump in different phases, so their losses multiply: r00 = r01 r10 / r11.
    """
    if radii["11"] <= 0:
        raise MeasureError("code 11 has no radius")
    return radii["01"] * radii["10"] / radii["11"]


def widening_pct(radius, narrowest):
    """Bandwidth of a one-pole stage against code 00, in percent, from -ln(radius)."""
    if not 0 < narrowest < 1 or not 0 < radius < 1:
        raise MeasureError(f"radius out of range (code {radius:.4f}, code 00 {narrowest:.4f})")
    return (math.log(radius) / math.log(narrowest) - 1) * 100


def widest(values):
    return max(values)


def code_figures(poles):
    """Per-code figures from {code: {stage: pole}} for codes 01, 10 and 11."""
    missing = [code for code in CODES if code not in poles]
    if missing:
        raise MeasureError(f"no poles for code {', '.join(missing)}")
    figures = []
    widening = {code: [] for code in CODES}
    for stage in STAGES:
        radii = {code: abs(poles[code][stage]) for code in CODES}
        narrowest = narrowest_radius(radii)
        for code in CODES:
            widening[code].append(widening_pct(radii[code], narrowest))
    for code in CODES:
        for stage, pole in poles[code].items():
            figures.append((f"code{code}_stage{stage}_fc_mhz", centre_mhz(pole)))
            figures.append((f"code{code}_stage{stage}_radius", abs(pole)))
            figures.append((f"code{code}_stage{stage}_widening_pct", widening[code][stage - 1]))
        figures.extend((f"code{code}_fc_mhz", centre_mhz(pole)) for pole in poles[code].values())
        figures.extend((f"code{code}_radius", abs(pole)) for pole in poles[code].values())
        figures.append((f"code{code}_widening_pct", widest(widening[code])))
    return figures


def main(argv):
    codes = "--codes" in argv
    folder = run_dir([word for word in argv if word != "--codes"])

    if codes:
        poles = {code: stage_poles(read(os.path.join(folder, f"pole{code}.dat"))) for code in CODES}
        for name, value in code_figures(poles):
            emit(name, value)
        return

    poles = stage_poles(read(os.path.join(folder, "pole.dat")))
    for stage, pole in poles.items():
        emit(f"stage{stage}_fc_mhz", centre_mhz(pole))
        emit(f"stage{stage}_radius", abs(pole))
    for pole in poles.values():
        emit("fc_mhz", centre_mhz(pole))
    for pole in poles.values():
        emit("radius", abs(pole))


if __name__ == "__main__":
    main_guard(main)
