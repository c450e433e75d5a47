import os

from measure.pole import centre_mhz, phase_ends, stage_pole
from measure.saturation import emit_least
from measure.waveform import emit, main_guard, read, run_dir

OPERATING_FILE = "stage1_op.txt"
CLOSED_V = 0.01  # with en low every switch is closed and passes the LNTA's DC current


def main(argv):
    folder = run_dir(argv)
    waves = read(os.path.join(folder, "pole.dat"))
    pole = stage_pole(waves, phase_ends(waves), "s1", "v(kick1)")
    emit("fc_mhz", centre_mhz(pole))
    emit("radius", abs(pole))
    emit_least(os.path.join(folder, OPERATING_FILE), duts=("xsampler",), closed_v=CLOSED_V)


if __name__ == "__main__":
    main_guard(main)
