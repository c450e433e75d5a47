import math

import numpy as np

IF_HZ = 40e6
PHASE_S = 312.5e-12


def grid(length, step=2e-12):
    return np.arange(0.0, length + step / 2, step)


def cosine(time, frequency, amplitude, degrees=0.0, offset=0.0):
    return offset + amplitude * np.cos(2 * np.pi * frequency * time + math.radians(degrees))


def chain_waves(rf_hz=760e6, gain_db=25.0, quad_lag_deg=90.0, port_ohm=100.0, power_w=30e-3, vav=1e-3, length=151e-9):
    """Waves as the chain deck writes them, with a chosen gain, Q lag and port impedance."""
    time = grid(length)
    output = vav * 10 ** (gain_db / 20)
    port_v = vav
    port_i = port_v / port_ohm
    vdd = 1.8
    return {
        "time": time,
        "v(emfp)": cosine(time, rf_hz, vav),
        "v(emfn)": cosine(time, rf_hz, -vav),
        "v(rfp)": cosine(time, rf_hz, port_v / 2, offset=0.7),
        "v(rfn)": cosine(time, rf_hz, -port_v / 2, offset=0.7),
        "i(vportp)": cosine(time, rf_hz, port_i),
        "i(vportn)": cosine(time, rf_hz, -port_i),
        "v(outip)": cosine(time, IF_HZ, output / 2, 10.0, 0.8),
        "v(outin)": cosine(time, IF_HZ, -output / 2, 10.0, 0.8),
        "v(outqp)": cosine(time, IF_HZ, output / 2, 10.0 - quad_lag_deg, 0.8),
        "v(outqn)": cosine(time, IF_HZ, -output / 2, 10.0 - quad_lag_deg, 0.8),
        "i(vsupply)": np.full_like(time, -power_w / vdd),
        "v(vdd)": np.full_like(time, vdd),
        "v(xdut.s1ip)": np.full_like(time, 0.78),
        "v(xdut.s1qp)": np.full_like(time, 0.77),
        "v(xdut.s1in)": np.full_like(time, 0.76),
        "v(xdut.s1qn)": np.full_like(time, 0.77),
    }


def phase_lines(time, start=1e-9, gap=15e-12, vdd=1.8):
    """Four non-overlapping 25% phases, ph1 first, as ideal trapezoids."""
    lines = {}
    for line in range(4):
        position = (time - start - line * PHASE_S) % (4 * PHASE_S)
        high = (time >= start) & (position > gap) & (position < PHASE_S - gap)
        lines[f"v(ph{line + 1})"] = np.where(high, vdd, 0.0)
    return lines


def pole_waves(poles, kick_times, length=60e-9, step=2e-12, amplitude=0.02):
    """Each stage holds z[k] = amplitude p^k from the phase after its kick, stepped once per phase."""
    time = grid(length, step)
    waves = {"time": time}
    waves.update(phase_lines(time))
    for stage, (pole, kick) in enumerate(zip(poles, kick_times), start=1):
        steps = np.floor((time - kick) / PHASE_S)
        value = np.where(steps >= 0, amplitude * pole ** np.maximum(steps, 0), 0.0)
        waves[f"v(s{stage}ip)"] = 0.8 + value.real / 2
        waves[f"v(s{stage}in)"] = 0.8 - value.real / 2
        waves[f"v(s{stage}qp)"] = 0.8 + value.imag / 2
        waves[f"v(s{stage}qn)"] = 0.8 - value.imag / 2
        waves[f"v(kick{stage})"] = np.where(np.abs(time - kick - 50e-12) < 30e-12, 1.0, 0.0)
    return waves


def write(path, waves):
    names = list(waves)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*(waves[name] for name in names)):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")
