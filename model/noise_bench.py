import math
import os
import sys

from model import noise
from model.spice import SpiceError, read_raw, run

LARGEST_HARMONIC = 15
SOURCE_RESISTORS = ("rsourcep", "rsourcen")
SOURCE_OHMS = 50.0
SOURCE_TOLERANCE = 0.01
STAGE_DECKS = (("front", "front.inc"), ("middle", "stage.inc middle.inc"), ("last", "stage.inc last.inc"))


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


# DECKS

def deck_text(title, includes, control, env):
    kelvin_offset = 16.85 - float(env["SIGNOFF_TEMP"])
    lines = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    root = os.getcwd()
    for name in ["holds.inc"] + includes.split():
        lines.append(f".include {os.path.join(root, 'benches', 'noise', name)}")
    lines += [f".param tsource={kelvin_offset:.4f}", ".control", "set num_threads=1", "set filetype=ascii", "set sqrnoise"]
    lines += control + [".endc", ".end", ""]
    return "\n".join(lines)


def noise_lines(output, source, frequency, raw):
    return [f"noise {output} {source} lin 1 {frequency:.6e} {frequency:.6e} 1", f"write {raw}"]


def front_control():
    lines = ["op"]
    for harmonic in noise.folding_harmonics(LARGEST_HARMONIC):
        lines += noise_lines("v(hip,hin)", "vemf", noise.input_frequency(harmonic), f"front_k{abs(harmonic)}.raw")
    lines += noise_lines("v(hip,hin)", "vemf", noise.IF_HZ, "front_node_i.raw")
    lines += noise_lines("v(hqp,hqn)", "vemf", noise.IF_HZ, "front_node_q.raw")
    lines += ["alter @vemf[acmag]=0", "alter @vdrive[acmag]=1", f"ac lin 1 {noise.IF_HZ:.6e} {noise.IF_HZ:.6e}",
              "write front_node_ac.raw"]
    return lines


def stage_control(name):
    lines = ["op"]
    lines += noise_lines("v(hip,hin)", "vinput", noise.IF_HZ, f"{name}_node_i.raw")
    lines += noise_lines("v(hqp,hqn)", "vinput", noise.IF_HZ, f"{name}_node_q.raw")
    lines += ["alter @vdrive[acmag]=1", f"ac lin 1 {noise.IF_HZ:.6e} {noise.IF_HZ:.6e}", f"write {name}_node_ac.raw",
              "alter @vdrive[acmag]=0", "alter @vinput[acmag]=1", f"ac lin 1 {noise.IF_HZ:.6e} {noise.IF_HZ:.6e}",
              f"write {name}_gm_ac.raw"]
    return lines


# READING

def contributions(path):
    """Total output noise of each device, A^2/Hz, with a check that they add up to the spectrum."""
    vectors = read_raw(path)
    names = [name for name in vectors if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(other.startswith((name + "_", name + ".")) for other in names):
            totals[name[len("onoise_"):]] = vectors[name][0]
    if "onoise_spectrum" not in vectors or not totals:
        raise BenchError(f"{path}: no device noise (was pts_per_summary given?)")
    spectrum = vectors["onoise_spectrum"][0]
    if abs(sum(totals.values()) - spectrum) > 0.01 * spectrum:
        raise BenchError(f"{path}: devices add up to {sum(totals.values()):.3e}, spectrum {spectrum:.3e}")
    return totals


def source_ratio(path, resistors=SOURCE_RESISTORS, ohms=SOURCE_OHMS):
    """Output noise of the source resistors over 4kT0R|H|^2/n, which is 1 when they sit at 290 K.

    One emf drives the n resistors, split evenly between them, so each reaches the output with
    H/n and together they give n * 4kT0R|H/n|^2. H is the gain that .noise uses to refer the
    output to the input.
    """
    vectors = read_raw(path)
    missing = [name for name in ["onoise_spectrum", "inoise_spectrum"] + [f"onoise_{r}" for r in resistors]
               if name not in vectors]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    referred = vectors["inoise_spectrum"][0]
    if referred <= 0:
        raise BenchError(f"{path}: input-referred noise {referred:.3e} is not positive")
    gain_squared = vectors["onoise_spectrum"][0] / referred
    expected = 4 * noise.BOLTZMANN * noise.T0_K * ohms * gain_squared / len(resistors)
    return sum(vectors[f"onoise_{r}"][0] for r in resistors) / expected


def source_check(paths):
    """The ratio farthest from 1 over the given runs; a source not at 290 K fails the bench."""
    if not paths:
        raise BenchError("no run to check the source on")
    ratios = [source_ratio(path) for path in paths]
    worst = max(ratios, key=lambda ratio: abs(ratio - 1))
    if abs(worst - 1) > SOURCE_TOLERANCE:
        raise BenchError(f"source noise is {worst:.4f} of 4kT0R|H|^2 at 290 K, beyond 1%: the source "
                         "resistors are not at 290 K")
    return worst


def is_source(device):
    return device in SOURCE_RESISTORS


def is_lnta(device):
    return "xlnta." in device or device.startswith("xlnta")


def split_front(totals):
    source = sum(value for device, value in totals.items() if is_source(device))
    lnta = sum(value for device, value in totals.items() if is_lnta(device))
    return source, lnta


def node_noise(folder, name):
    """Node current noise of both paths from every device but the source and the LNTA."""
    total = 0.0
    for path in ("i", "q"):
        totals = contributions(os.path.join(folder, f"{name}_node_{path}.raw"))
        total += sum(value for device, value in totals.items() if not is_source(device) and not is_lnta(device))
    return total


def node_admittance(folder, name):
    """Differential admittance of one I node at the IF: conductance and capacitance."""
    vectors = read_raw(os.path.join(folder, f"{name}_node_ac.raw"))
    prefix = "s1" if name == "front" else "s"
    voltage = vectors[f"v({prefix}ip)"][0] - vectors[f"v({prefix}in)"][0]
    current = -(vectors["v(hip)"][0] - vectors["v(hin)"][0])
    if abs(voltage) == 0:
        raise BenchError(f"{name}: the node drive reached no node")
    admittance = current / voltage
    capacitance = admittance.imag / (2 * math.pi * noise.IF_HZ)
    if capacitance <= 0:
        raise BenchError(f"{name}: node capacitance {capacitance:.3e} F is not positive")
    return admittance.real, capacitance


def gm_cell(folder, name):
    vectors = read_raw(os.path.join(folder, f"{name}_gm_ac.raw"))
    drive = vectors["v(gip)"][0] - vectors["v(gin)"][0]
    current = vectors["v(hip)"][0] - vectors["v(hin)"][0]
    if abs(drive) == 0:
        raise BenchError(f"{name}: no gm-cell drive")
    return abs(current / drive)


# ESTIMATE

def simulate(env):
    folder = env["SIGNOFF_DIR"]
    for name, includes in STAGE_DECKS:
        control = front_control() if name == "front" else stage_control(name)
        deck = os.path.join(folder, f"noise_{name}.cir")
        with open(deck, "w") as handle:
            handle.write(deck_text(f"Iniphase noise estimate, {name} decks", includes, control, env))
        run(deck, folder)
    return folder


def estimate(folder, kelvin):
    front = {}
    for harmonic in noise.folding_harmonics(LARGEST_HARMONIC):
        front[harmonic] = split_front(contributions(os.path.join(folder, f"front_k{abs(harmonic)}.raw")))
    gm = gm_cell(folder, "middle")
    stages = []
    for name, count in (("front", 1), ("middle", 2), ("last", 1)):
        conductance, capacitance = node_admittance(folder, name)
        stage = {"node_noise": node_noise(folder, name), "conductance": conductance, "capacitance": capacitance,
                 "gm": gm if name != "last" else 0.0}
        stages += [stage] * count
    source_wanted, parts = noise.chain_noise(front, stages, kelvin)
    lnta_alone = noise.to_db(noise.noise_factor(front[1][0], front[1][1]))
    return source_wanted, parts, lnta_alone, stages


def main():
    try:
        env = environment()
        folder = simulate(env)
        kelvin = float(env["SIGNOFF_TEMP"]) + 273.15
        source = source_check([os.path.join(folder, f"front_k{abs(harmonic)}.raw")
                               for harmonic in noise.folding_harmonics(LARGEST_HARMONIC)])
        source_wanted, parts, lnta_alone, stages = estimate(folder, kelvin)
    except (BenchError, SpiceError, ValueError) as error:
        print(f"noise bench error: {error}", file=sys.stderr)
        sys.exit(2)
    print("# estimate from .noise and kT/C, referred to the source at 290 K")
    print(f"nf_db = {noise.noise_figure_db(source_wanted, parts):.4f}")
    print(f"source_check = {source:.5f}")
    print(f"lnta_nf_db = {lnta_alone:.4f}")
    for name, value in noise.shares(source_wanted, parts).items():
        print(f"share_{name}_pct = {value:.3f}")
    for number, stage in enumerate(stages[:2], start=1):
        print(f"stage{number}_node_ff = {stage['capacitance'] * 1e15:.2f}")
        print(f"stage{number}_loss_us = {stage['conductance'] * 1e6:.3f}")
    print(f"gmcell_gm_ms = {stages[0]['gm'] * 1e3:.4f}")


if __name__ == "__main__":
    main()
