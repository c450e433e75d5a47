import os

from measure import tone
from measure.waveform import MeasureError, column, emit, main_guard, read, run_dir

IF_HZ = 40e6
RF_HZ = 760e6
PORT_OHM = 100.0
WINDOW = 4 / IF_HZ


def available_voltage(waves, frequency, window=WINDOW):
    """Half the open-circuit differential source voltage, which a matched 100 ohm port would see."""
    emf = column(waves, "v(emfp)") - column(waves, "v(emfn)")
    return abs(tone.phasor(waves["time"], emf, frequency, *tone.last_window(waves["time"], window))) / 2.0


def differential(waves, positive, negative):
    return column(waves, positive) - column(waves, negative)


def output_phasors(waves):
    time = waves["time"]
    start, length = tone.last_window(time, WINDOW)
    phasor_i = tone.phasor(time, differential(waves, "v(outip)", "v(outin)"), IF_HZ, start, length)
    phasor_q = tone.phasor(time, differential(waves, "v(outqp)", "v(outqn)"), IF_HZ, start, length)
    return phasor_i, phasor_q


def figures(waves):
    time = waves["time"]
    window = tone.last_window(time, WINDOW)
    phasor_i, phasor_q = output_phasors(waves)
    source = available_voltage(waves, RF_HZ)
    port_voltage = tone.phasor(time, differential(waves, "v(rfp)", "v(rfn)"), RF_HZ, *window)
    port_current = tone.phasor(time, (column(waves, "i(vportp)") - column(waves, "i(vportn)")) / 2.0, RF_HZ, *window)
    supply_power = -tone.average(time, column(waves, "i(vsupply)") * column(waves, "v(vdd)"), *window)
    if supply_power <= 0:
        raise MeasureError("the supply delivers no power")
    common = sum(column(waves, f"v(xdut.s1{node})") for node in ("ip", "qp", "in", "qn")) / 4.0
    return {
        "gain_db": tone.ratio_db(phasor_i, source),
        "gain_q_db": tone.ratio_db(phasor_q, source),
        "quad_error_deg": tone.quadrature_error_deg(phasor_i, phasor_q),
        "rl_db": tone.return_loss_db(port_voltage, port_current, PORT_OHM),
        "power_mw": supply_power * 1e3,
        "stage1_cm_v": tone.average(time, common, *window),
        "out_i_mv": abs(phasor_i) * 1e3,
    }


def main(argv):
    waves = read(os.path.join(run_dir(argv), "chain.dat"))
    for name, value in figures(waves).items():
        emit(name, value)


if __name__ == "__main__":
    main_guard(main)
