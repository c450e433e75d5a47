import math

BOLTZMANN = 1.380649e-23
T0_K = 290.0
LO_HZ = 800e6
IF_HZ = 40e6
PHASE_RATE_HZ = 4 * LO_HZ
PHASE_S = 1 / PHASE_RATE_HZ


# MIXER FOLDING

def window_coefficient(harmonic, duty=0.25):
    """Fourier coefficient L_k of the complex mixing waveform (ph1 - ph3) + j (ph2 - ph4).

    Each phase is a window of width duty * T, ph(k+1) lagging ph(k) by a quarter period.
    """
    omega = 2 * math.pi * harmonic
    if harmonic == 0:
        single = complex(duty)
    else:
        single = (1 - complex(math.cos(omega * duty), -math.sin(omega * duty))) / complex(0, omega)
    total = 0j
    for phase, sign in ((0, 1), (1, 1j), (2, -1), (3, -1j)):
        total += sign * single * complex(math.cos(omega * phase / 4), -math.sin(omega * phase / 4))
    return total


def folding_harmonics(largest):
    """Harmonics k that fold onto the wanted complex IF: 1, -3, 5, -7, ... up to |k| = largest."""
    return [k if (k - 1) % 4 == 0 else -k for k in range(1, largest + 1, 2)]


def folding_weight(harmonic):
    """|L_k|^2 / |L_1|^2 of the 25% four-phase mixer, 1/k^2 for the folding harmonics."""
    return abs(window_coefficient(harmonic)) ** 2 / abs(window_coefficient(1)) ** 2


def folding_tail(largest):
    """Closed-form weight of every odd harmonic above largest: pi^2/8 - sum of 1/k^2 up to it."""
    return math.pi ** 2 / 8 - sum(1 / k ** 2 for k in range(1, largest + 1, 2))


def input_frequency(harmonic):
    """RF frequency whose noise lands on the wanted IF through harmonic k (signed as above)."""
    return abs(harmonic * LO_HZ - IF_HZ)


# CHARGE SHARING

def sharing_capacitance(node_capacitance, a):
    """Series capacitance of one share: CH CR / (CH + CR) with CH = a C and CR = (1 - a) C."""
    return a * (1 - a) * node_capacitance


def ktc_current_density(node_capacitance, a, kelvin):
    """One-sided density of the complex node current from charge sharing, A^2/Hz.

    Every share leaves kT Cs of charge variance on the node it ends and brings as much to the
    next node, so each of the four nodes takes 2 kT Cs per phase. Four nodes at the phase rate
    give a two-sided density of 8 kT Cs fs, and the one-sided equivalent is twice that.
    """
    return 16 * BOLTZMANN * kelvin * sharing_capacitance(node_capacitance, a) * PHASE_RATE_HZ


# STAGE GAIN

def ideal_a(centre_hz=IF_HZ):
    """a = CH / (CH + CR) that puts the pole angle at centre_hz."""
    return 1 / (1 + math.tan(2 * math.pi * centre_hz / PHASE_RATE_HZ))


def pole_radius(a, conductance, node_capacitance):
    """|a + j (1 - a)|, less the charge a node conductance drains in one phase."""
    return math.hypot(a, 1 - a) * (1 - conductance * PHASE_S / node_capacitance)


def transimpedance(a, conductance, node_capacitance):
    """Complex node voltage over complex node current at the pole centre, ohm."""
    radius = pole_radius(a, conductance, node_capacitance)
    if not 0 < radius < 1:
        raise ValueError(f"pole radius {radius:.4f} is outside (0, 1)")
    return PHASE_S / (node_capacitance * (1 - radius))


# NOISE FIGURE

def noise_factor(source, added):
    """F = 1 + added / source, both output noise densities in one unit."""
    if source <= 0:
        raise ValueError("the source makes no output noise")
    if added < 0:
        raise ValueError("negative added noise")
    return 1 + added / source


def to_db(factor):
    return 10 * math.log10(factor)


def chain_noise(front, stages, kelvin):
    """Contributions to the complex stage-1 node current, one-sided A^2/Hz, by block.

    front: harmonic k -> (source, lnta) differential LNTA output current densities at that
    harmonic's input frequency, the largest harmonic standing in for the tail.
    stages: per stage, a dict of node_noise (A^2/Hz, both paths), capacitance (F),
    conductance (S) and gm (S, of the gm-cell that drives the next stage; 0 for the last).
    Returns the source density of the wanted band and a dict of contributions.
    """
    conversion = abs(window_coefficient(1)) ** 2
    harmonics = sorted(front, key=abs)
    largest = abs(harmonics[-1])
    source_wanted = conversion * front[1][0]
    parts = {"source_folded": 0.0, "lnta": 0.0}
    for harmonic in harmonics:
        source, lnta = front[harmonic]
        weight = conversion * folding_weight(harmonic)
        if harmonic != 1:
            parts["source_folded"] += weight * source
        parts["lnta"] += weight * lnta
    tail = conversion * folding_tail(largest)
    parts["source_folded"] += tail * front[harmonics[-1]][0]
    parts["lnta"] += tail * front[harmonics[-1]][1]

    gain = 1.0
    a = ideal_a()
    for number, stage in enumerate(stages, start=1):
        capacitance = stage["capacitance"]
        parts[f"stage{number}"] = stage["node_noise"] / gain ** 2
        parts[f"ktc{number}"] = ktc_current_density(capacitance, a, kelvin) / gain ** 2
        gain *= stage["gm"] * transimpedance(a, stage["conductance"], capacitance)
    return source_wanted, parts


def noise_figure_db(source_wanted, parts):
    return to_db(noise_factor(source_wanted, sum(parts.values())))


def shares(source_wanted, parts):
    """Each contribution in percent of the whole output noise, the wanted source included."""
    total = source_wanted + sum(parts.values())
    result = {"source": 100 * source_wanted / total}
    result.update({name: 100 * value / total for name, value in parts.items()})
    return result
