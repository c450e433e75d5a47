import math
import os

import numpy as np
import pytest

from model import noise
from model.noise_bench import BenchError, contributions, is_source, source_check, source_ratio, split_front
from model.spice import SpiceError, read_raw, run

CASES = os.path.join(os.path.dirname(__file__), "cases")


# FOLDING WEIGHTS

def test_fundamental_conversion_is_eight_over_pi_squared():
    assert abs(noise.window_coefficient(1)) ** 2 == pytest.approx(8 / math.pi ** 2, rel=1e-12)


def test_folding_weights_follow_one_over_k_squared():
    for harmonic in noise.folding_harmonics(31):
        assert noise.folding_weight(harmonic) == pytest.approx(1 / harmonic ** 2, rel=1e-9)


def test_the_other_sidebands_and_even_harmonics_do_not_fold():
    for harmonic in (-1, 3, -5, 7, 2, -2, 4, 0):
        assert noise.folding_weight(harmonic) == pytest.approx(0, abs=1e-12)


def test_third_to_seventh_carry_0p17_of_0p23():
    listed = sum(noise.folding_weight(k) for k in noise.folding_harmonics(7)[1:])
    assert listed == pytest.approx(0.1715, abs=1e-4)
    assert listed + noise.folding_tail(7) == pytest.approx(math.pi ** 2 / 8 - 1, rel=1e-12)


def test_weights_match_a_sampled_window():
    points = 4096
    time = np.arange(points) / points
    window = np.zeros(points, dtype=complex)
    for phase, sign in enumerate((1, 1j, -1, -1j)):
        window[(time >= phase / 4) & (time < (phase + 1) / 4)] = sign
    spectrum = np.fft.fft(window) / points
    for harmonic in (1, -3, 5, -7, 3, -1):
        assert abs(spectrum[harmonic]) ** 2 == pytest.approx(abs(noise.window_coefficient(harmonic)) ** 2, abs=2e-4)


def test_input_frequencies_take_the_folding_sideband():
    assert noise.input_frequency(1) == pytest.approx(760e6)
    assert noise.input_frequency(-3) == pytest.approx(2440e6)
    assert noise.input_frequency(5) == pytest.approx(3960e6)


# CHARGE SHARING

def test_ktc_density_matches_a_charge_sharing_simulation():
    generator = np.random.default_rng(7)
    a = noise.ideal_a()
    history, rotating = a, 1 - a
    kelvin = 1 / noise.BOLTZMANN
    series = history * rotating / (history + rotating)
    node_charge = np.zeros(4)
    carried = np.zeros(4)
    power = []
    for step in range(60000):
        for capacitor in range(4):
            node = (capacitor + step) % 4
            level = (node_charge[node] + carried[capacitor]) / (history + rotating)
            kick = generator.normal(0, math.sqrt(series))
            carried[capacitor] = rotating * level + kick
            node_charge[node] = history * level - kick
        if step > 500:
            voltage = node_charge / history
            power.append(abs((voltage[0] - voltage[2]) + 1j * (voltage[1] - voltage[3])) ** 2)
    charge_per_phase = noise.ktc_current_density(1.0, a, kelvin) / (2 * noise.PHASE_RATE_HZ)
    predicted = charge_per_phase / (1 - abs(complex(a, 1 - a)) ** 2)
    assert np.mean(power) == pytest.approx(predicted, rel=0.1)


def test_ideal_a_puts_the_pole_at_40_mhz():
    a = noise.ideal_a()
    angle = math.atan2(1 - a, a)
    assert angle * noise.PHASE_RATE_HZ / (2 * math.pi) == pytest.approx(40e6, rel=1e-9)
    assert a == pytest.approx(0.927, abs=5e-4)


def test_transimpedance_rises_as_the_loss_falls():
    a = noise.ideal_a()
    lossless = noise.transimpedance(a, 0.0, 4.3e-12)
    assert lossless == pytest.approx(noise.PHASE_S / (4.3e-12 * (1 - math.hypot(a, 1 - a))))
    assert noise.transimpedance(a, 50e-6, 4.3e-12) < lossless


def test_chain_noise_refers_later_stages_through_the_gain():
    stage = {"node_noise": 1e-22, "capacitance": 4.3e-12, "conductance": 0.0, "gm": 2e-3}
    front = {1: (1e-21, 0.0)}
    _, parts = noise.chain_noise(front, [stage, stage], 300.0)
    gain = 2e-3 * noise.transimpedance(noise.ideal_a(), 0.0, 4.3e-12)
    assert parts["stage2"] == pytest.approx(parts["stage1"] / gain ** 2)


def test_noise_factor_rejects_a_silent_source():
    with pytest.raises(ValueError):
        noise.noise_factor(0.0, 1.0)


# WHOLE ESTIMATE ON KNOWN NETWORKS

def simulate_case(tmp_path, name, celsius, held=True):
    """Run a case at the given temperature, with its source at 290 K unless held is False."""
    with open(os.path.join(CASES, f"{name}.cir")) as handle:
        text = handle.read()
    offset = 16.85 - celsius if held else 0.0
    text = text.replace(".param tsource=0", f".param tsource={offset}\n.temp {celsius}")
    deck = tmp_path / f"{name}.cir"
    deck.write_text(text)
    run(str(deck), str(tmp_path))
    return str(tmp_path / f"{name}.raw")


def run_case(tmp_path, name, celsius):
    totals = contributions(simulate_case(tmp_path, name, celsius))
    source = sum(value for device, value in totals.items() if is_source(device))
    added = sum(value for device, value in totals.items() if not is_source(device))
    return noise.to_db(noise.noise_factor(source, added))


@pytest.mark.parametrize("celsius, expected_db", [(16.85, 3.0103), (105.0, 3.6229), (-40.0, 2.5622)])
def test_matched_pad_reads_its_loss_at_the_corner_temperature(tmp_path, celsius, expected_db):
    assert run_case(tmp_path, "pad", celsius) == pytest.approx(expected_db, abs=0.01)


def test_noiseless_gain_block_reads_zero(tmp_path):
    assert run_case(tmp_path, "gain", 105.0) == pytest.approx(0.0, abs=1e-6)


# SOURCE AT 290 K

def test_held_source_reads_one(tmp_path):
    assert source_ratio(simulate_case(tmp_path, "pad", 105.0), resistors=("rsourcep",)) == pytest.approx(1.0, abs=1e-3)


def test_source_at_the_corner_temperature_reads_its_kelvin_ratio(tmp_path):
    path = simulate_case(tmp_path, "pad", 105.0, held=False)
    assert source_ratio(path, resistors=("rsourcep",)) == pytest.approx(378.15 / 290.0, rel=1e-3)


def test_balanced_source_shares_the_gain_between_its_resistors(tmp_path):
    # each resistor reaches the output with about half the gain: 50/100 and 55/105 of the emf
    assert source_ratio(simulate_case(tmp_path, "balanced", -40.0)) == pytest.approx(1.00057, abs=2e-4)
    cold = source_ratio(simulate_case(tmp_path, "balanced", -40.0, held=False))
    assert cold == pytest.approx(233.15 / 290.0 * 1.00057, rel=1e-3)


def test_source_check_fails_a_source_not_at_290_k(tmp_path):
    (tmp_path / "held").mkdir()
    (tmp_path / "hot").mkdir()
    held = simulate_case(tmp_path / "held", "balanced", 105.0)
    hot = simulate_case(tmp_path / "hot", "balanced", 105.0, held=False)
    assert source_check([held]) == pytest.approx(1.0, abs=2e-3)
    for paths in ([held, hot], [hot, held]):
        with pytest.raises(BenchError):
            source_check(paths)


def write_raw(path, vectors):
    """One-point ASCII raw file at 1 MHz with the given vectors, in order."""
    names = "".join(f"\t{index}\t{name}\tv\n" for index, name in enumerate(vectors, start=1))
    values = "".join(f"\t{value}\n" for value in vectors.values())
    path.write_text(f"Title: x\nFlags: real\nNo. Variables: {len(vectors) + 1}\nNo. Points: 1\nVariables:\n"
                    f"\t0\tfrequency\tf\n{names}Values:\n 0\t1e6\n{values}")
    return str(path)


def write_source_raw(path, source_p, source_n, output=1e-20, referred=1e-20 / 4):
    return write_raw(path, {"onoise_rsourcep": source_p, "onoise_rsourcen": source_n,
                            "onoise_spectrum": output, "inoise_spectrum": referred})


def test_source_check_takes_the_ratio_farthest_from_one(tmp_path):
    # |H|^2 = 4 from the spectra; the two resistors share 4kT0R|H|^2/2, half each
    unit = 4 * 1.380649e-23 * 290 * 50 * 4 / 2 / 2
    low = write_source_raw(tmp_path / "low.raw", 0.995 * unit, 0.995 * unit)
    high = write_source_raw(tmp_path / "high.raw", 1.002 * unit, 1.002 * unit)
    for paths in ([low, high], [high, low]):
        assert source_check(paths) == pytest.approx(0.995, abs=1e-6)


def test_source_check_needs_the_source_vectors(tmp_path):
    path = write_raw(tmp_path / "nosource.raw", {"onoise_spectrum": 1e-20, "inoise_spectrum": 1e-20})
    with pytest.raises(BenchError):
        source_ratio(path)
    with pytest.raises(BenchError):
        source_check([])


# BAD INPUT

def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(SpiceError):
        read_raw(str(tmp_path / "absent.raw"))


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n"
                    "\t1\tonoise_spectrum\tv\nValues:\n 0\t1e6\n\tnot-a-number\n")
    with pytest.raises(SpiceError):
        read_raw(str(path))


def test_devices_that_do_not_add_up_fail(tmp_path):
    path = write_raw(tmp_path / "short.raw", {"onoise_r1": 1e-20, "onoise_r1_thermal": 1e-20, "onoise_spectrum": 3e-20})
    with pytest.raises(BenchError):
        contributions(path)


def test_front_split_keeps_source_and_lnta_apart():
    totals = {"rsourcep": 2.0, "rsourcen": 1.0, "m.xlnta.xinp.msky130": 5.0, "m.xsampler.xm1p.msky130": 7.0}
    assert split_front(totals) == (3.0, 5.0)
