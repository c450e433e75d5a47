import os

from measure import tone
from measure.chain import IF_HZ, WINDOW, available_voltage, differential
from measure.waveform import MeasureError, column, emit, main_guard, read, run_dir

WANTED_HZ = 760e6
IMAGE_HZ = 840e6


def output_gain(waves, rf_hz, window=WINDOW):
    """Differential I output at the IF over the available source voltage at the tone."""
    time = waves["time"]
    output = tone.phasor(time, differential(waves, "v(outip)", "v(outin)"), IF_HZ, *tone.last_window(time, window))
    return abs(output) / available_voltage(waves, rf_hz, window)


def stage1_common_mode(waves, window=WINDOW):
    """Mean of the stage-1 I nodes over the tone window, which the rotation shares with the Q nodes."""
    time = waves["time"]
    level = (column(waves, "v(xdut.s1ip)") + column(waves, "v(xdut.s1in)")) / 2.0
    return tone.average(time, level, *tone.last_window(time, window))


def figures(wanted, image, window=WINDOW):
    return {
        "stage1_cm_v": stage1_common_mode(wanted, window),
        "irr_db": tone.ratio_db(output_gain(wanted, WANTED_HZ, window), output_gain(image, IMAGE_HZ, window)),
    }


def options(argv):
    """Run folder, window and figure prefix from the words after the command."""
    words = list(argv[1:])
    window = WINDOW
    prefix = ""
    if "--one-period" in words:
        words.remove("--one-period")
        window = 1 / IF_HZ
    if "--code" in words:
        at = words.index("--code")
        if at + 1 >= len(words) or words[at + 1] not in ("00", "01", "10", "11"):
            raise MeasureError("--code needs a bandwidth code: 00, 01, 10 or 11")
        prefix = f"code{words[at + 1]}_"
        del words[at:at + 2]
    return run_dir(argv[:1] + words), window, prefix


def main(argv):
    folder, window, prefix = options(argv)
    wanted = read(os.path.join(folder, "wanted.dat"))
    image = read(os.path.join(folder, "image.dat"))
    if abs(wanted["time"][0] - image["time"][0]) > 1e-12 or abs(wanted["time"][-1] - image["time"][-1]) > 1e-12:
        raise MeasureError("wanted and image runs cover different windows")
    for name, value in figures(wanted, image, window).items():
        emit(prefix + name, value)


if __name__ == "__main__":
    main_guard(main)
