import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import clock
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CLOCK_PERIOD = 625e-12
LO_PERIOD = 2 * CLOCK_PERIOD
VDD = 1.8


def trapezoid(time, rise, fall, edge, fall_edge=None):
    """High pulse crossing mid-supply at rise and fall, with linear edges of the given lengths."""
    up = np.clip((time - rise) / edge + 0.5, 0, 1)
    down = np.clip((fall - time) / (fall_edge or edge) + 0.5, 0, 1)
    return VDD * np.minimum(up, down)


def synthetic(
    enable=1.25e-9,
    delay=0.9e-9,
    gap=20e-12,
    widths=None,
    order=(0, 1, 2, 3),
    edge=30e-12,
    fall_edge=None,
    tops=(1, 1, 1, 1),
    capacitance=0.7e-12,
    power=9e-3,
    latch=(1.7, 0.1),
    length=16e-9,
    stop=None,
):
    """Waves as the clock deck writes them: phases start delay after en, in the given order, with known gaps."""
    time = np.arange(0.0, length, 1e-12)
    clock_wave = np.zeros_like(time)
    for start in np.arange(100e-12, length, CLOCK_PERIOD):
        clock_wave += trapezoid(time, start + 20e-12, start + 20e-12 + CLOCK_PERIOD / 2, 40e-12)
    gaps = gap if isinstance(gap, (list, tuple)) else [gap] * 4
    widths = widths or [LO_PERIOD / 4 - gaps[phase] for phase in range(4)]
    release = min(enable + 0.1e-9, enable + delay - 0.1e-9)
    phases = [VDD * np.clip((release - time) / edge + 0.5, 0, 1) for _ in range(4)]
    moment = enable + delay
    count = 0
    while moment + LO_PERIOD / 4 < (stop or length) - 50e-12:
        phase = order[count % 4]
        phases[phase] += tops[phase] * trapezoid(time, moment, moment + widths[phase], edge, fall_edge)
        moment += widths[phase] + gaps[phase]
        count += 1
    waves = {"time": time}
    for index in range(4):
        waves[f"v(ph{index + 1})"] = phases[index]
    waves["v(en)"] = np.clip((time - enable) / 40e-12 + 0.5, 0, 1) * VDD
    waves["v(clkp)"] = clock_wave
    waves["v(vdd)"] = np.full_like(time, VDD)
    for index in range(4):
        waves[f"i(vsense{index + 1})"] = capacitance * np.gradient(phases[index], time)
    waves["i(vdd)"] = np.full_like(time, -power / VDD)
    after = time > enable + 0.3e-9
    waves["v(xdut.itrue)"] = np.where(after, latch[0], 0.0)
    waves["v(xdut.icomp)"] = np.where(after, latch[1], 0.0)
    waves["v(xdut.qtrue)"] = np.where(after, latch[1], 1.5)
    waves["v(xdut.qcomp)"] = np.where(after, latch[0], 1.5)
    return waves


def bench(positions=None, duty=None):
    positions = positions or [synthetic() for _ in range(clock.POSITIONS)]
    duty = duty or synthetic()
    return clock.figures(positions, duty)


def write(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_known_run():
    result = bench()
    assert result["start_cycles"] == pytest.approx(0.9e-9 / LO_PERIOD, abs=1e-3)
    assert result["gap_ps"] == pytest.approx(20, abs=0.1)
    for phase in range(1, 5):
        assert result[f"width_ph{phase}_ps"] == pytest.approx(312.5 - 20, abs=0.1)
        assert result[f"cap_ph{phase}_ff"] == pytest.approx(700, rel=0.01)
    assert result["power_mw"] == pytest.approx(9, rel=1e-3)
    assert result["latch_diff_vdd"] == pytest.approx(1.6 / 1.8, abs=1e-3)


def test_known_shape():
    result = bench(positions=[synthetic(edge=20e-12, fall_edge=50e-12)] * clock.POSITIONS)
    for phase in range(1, 5):
        assert result[f"rise_ph{phase}_ps"] == pytest.approx(16, abs=0.1)
        assert result[f"fall_ph{phase}_ps"] == pytest.approx(40, abs=0.1)
        assert result[f"top_ph{phase}_v"] == pytest.approx(VDD, abs=1e-3)
        assert result[f"full_ph{phase}_ps"] == pytest.approx(292.5 - 8 - 20, abs=0.1)
        assert result[f"gap_ph{phase}_ps"] == pytest.approx(20, abs=0.1)
    assert result["edge_skew_ps"] == pytest.approx(24, abs=0.1)
    assert result["gap_max_ps"] == pytest.approx(20, abs=0.1)


def test_gap_belongs_to_its_pair():
    result = bench(positions=[synthetic(gap=[10e-12, 20e-12, 30e-12, 40e-12])] * clock.POSITIONS)
    assert [result[f"gap_ph{phase}_ps"] for phase in range(1, 5)] == pytest.approx([10, 20, 30, 40], abs=0.1)
    assert result["gap_ps"] == pytest.approx(10, abs=0.1)
    assert result["gap_max_ps"] == pytest.approx(40, abs=0.1)


def test_worst_shape_in_both_orders():
    low = synthetic(tops=(1, 1, 0.95, 1))
    wide = synthetic(gap=35e-12, edge=20e-12, fall_edge=60e-12)
    normal = synthetic()
    for positions in ([low, wide] + [normal] * 6, [normal] * 6 + [wide, low]):
        result = bench(positions=positions)
        assert result["top_ph3_v"] == pytest.approx(0.95 * VDD, abs=1e-3)
        assert result["top_ph1_v"] == pytest.approx(VDD, abs=1e-3)
        assert result["top_v"] == pytest.approx(0.95 * VDD, abs=1e-3)
        assert result["gap_max_ps"] == pytest.approx(35, abs=0.1)
        assert result["edge_skew_ps"] == pytest.approx(32, abs=0.1)
        assert result["full_ps"] == pytest.approx(277.5 - 8 - 24, abs=0.1)


def test_phase_below_full_drive_fails():
    weak = synthetic(tops=(1, 0.85, 1, 1))
    with pytest.raises(MeasureError, match="ph2 does not swing"):
        bench(positions=[synthetic()] * 7 + [weak])


def test_equal_rails_run():
    result = clock.equal_figures(synthetic(enable=-1e-9, delay=1.5e-9))
    assert result["start_cycles"] == pytest.approx(0.5e-9 / LO_PERIOD, abs=1e-3)


def test_start_counts_in_LO_cycles():
    late = synthetic(delay=3.2 * LO_PERIOD)
    result = bench(positions=[late] * clock.POSITIONS)
    assert result["start_cycles"] == pytest.approx(3.2, abs=1e-3)


def test_worst_start_in_both_orders():
    slow = synthetic(delay=2.5 * LO_PERIOD)
    fast = synthetic(delay=0.5 * LO_PERIOD)
    for positions in ([slow] + [fast] * 7, [fast] * 7 + [slow]):
        result = bench(positions=positions)
        assert result["start_cycles"] == pytest.approx(2.5, abs=1e-3)
    assert bench(positions=[slow] + [fast] * 7)["start_cycles_0"] == pytest.approx(2.5, abs=1e-3)
    assert bench(positions=[slow] + [fast] * 7)["start_cycles_7"] == pytest.approx(0.5, abs=1e-3)


def test_least_gap_in_both_orders():
    wide = synthetic(gap=30e-12)
    narrow = synthetic(gap=8e-12)
    for positions in ([wide] * 7 + [narrow], [narrow] + [wide] * 7):
        assert bench(positions=positions)["gap_ps"] == pytest.approx(8, abs=0.1)


def test_duty_imbalance_has_a_sign():
    long_odd = synthetic(widths=[300e-12, 280e-12, 300e-12, 280e-12], gap=10e-12)
    result = bench(duty=long_odd)
    assert result["duty_width_ph1_ps"] == pytest.approx(300, abs=0.1)
    assert result["duty_width_ph2_ps"] == pytest.approx(280, abs=0.1)
    assert result["duty_imbalance_ps"] == pytest.approx(20, abs=0.1)
    long_even = synthetic(widths=[280e-12, 300e-12, 280e-12, 300e-12], gap=10e-12)
    assert bench(duty=long_even)["duty_imbalance_ps"] == pytest.approx(-20, abs=0.1)


def test_capacitance_follows_the_current():
    heavy = synthetic(capacitance=1.4e-12)
    assert bench(positions=[heavy] * clock.POSITIONS)["cap_ph3_ff"] == pytest.approx(1400, rel=0.01)


def test_swapped_phases_never_start():
    swapped = synthetic(order=(0, 2, 1, 3))
    result = bench(positions=[swapped] + [synthetic()] * 7)
    assert result == {"start_cycles": pytest.approx((16e-9 - 1.25e-9) / LO_PERIOD, rel=1e-3)}


def test_overlapping_phases_never_start():
    overlap = synthetic(gap=-10e-12)
    result = bench(positions=[synthetic()] * 7 + [overlap])
    assert result == {"start_cycles": pytest.approx((16e-9 - 1.25e-9) / LO_PERIOD, rel=1e-3)}
    assert result["start_cycles"] > 10


def test_phases_that_stop_fail():
    stopped = synthetic(stop=9e-9)
    with pytest.raises(MeasureError, match="stop"):
        bench(positions=[stopped] + [synthetic()] * 7)


def test_phase_low_before_enable_fails():
    early = synthetic(enable=5e-9)
    early["v(ph3)"] = np.where(np.abs(early["time"] - 4.7e-9) < 0.2e-9, 0.0, early["v(ph3)"])
    with pytest.raises(MeasureError, match="ph3 is not held high while en is low"):
        bench(positions=[early] + [synthetic()] * 7)


def test_phase_pulsing_before_enable_fails():
    early = synthetic(enable=5e-9, delay=-3e-9)
    with pytest.raises(MeasureError, match="en is low"):
        bench(positions=[early] + [synthetic()] * 7)


def test_equal_latch_rails_read_low():
    stuck = synthetic(latch=(0.9, 0.8))
    result = bench(positions=[synthetic()] * 7 + [stuck])
    assert result["latch_diff_vdd"] == pytest.approx(0.1 / 1.8, abs=1e-3)


def run_main(folder, *flags):
    return subprocess.run(
        [sys.executable, "-m", "measure.clock", *flags, str(folder)], cwd=ROOT, capture_output=True, text=True
    )


def test_main_prints_figures(tmp_path):
    for position in range(clock.POSITIONS):
        write(tmp_path / f"clock_{position}.dat", synthetic(length=8e-9))
    write(tmp_path / "clock_duty.dat", synthetic(length=8e-9))
    done = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "gap_ps = 20" in done.stdout
    assert "start_cycles = " in done.stdout


def test_main_equal_rails(tmp_path):
    write(tmp_path / "clock_equal.dat", synthetic(enable=-1e-9, delay=1.5e-9, length=8e-9))
    done = run_main(tmp_path, "--equal")
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("start_cycles = ")


def test_main_equal_rails_missing_file_fails(tmp_path):
    for position in range(clock.POSITIONS):
        write(tmp_path / f"clock_{position}.dat", synthetic(length=8e-9))
    done = run_main(tmp_path, "--equal")
    assert done.returncode == 2
    assert "clock_equal.dat" in done.stderr


def test_missing_file_fails(tmp_path):
    for position in range(clock.POSITIONS - 1):
        write(tmp_path / f"clock_{position}.dat", synthetic(length=8e-9))
    done = run_main(tmp_path)
    assert done.returncode == 2
    assert "clock_7.dat" in done.stderr
    assert " = " not in done.stdout


def test_garbled_file_fails(tmp_path):
    for position in range(clock.POSITIONS):
        write(tmp_path / f"clock_{position}.dat", synthetic(length=8e-9))
    (tmp_path / "clock_duty.dat").write_text("time v(ph1)\n0 0.1\n1e-12 nonsense\n")
    done = run_main(tmp_path)
    assert done.returncode == 2
    assert "not a number" in done.stderr
    assert " = " not in done.stdout


def test_missing_vector_fails(tmp_path):
    waves = synthetic()
    del waves["i(vsense2)"]
    with pytest.raises(MeasureError, match="i\\(vsense2\\)"):
        bench(positions=[waves] * clock.POSITIONS)
