import os

from measure.pole import centre_mhz, phase_ends, stage_pole
from measure.waveform import emit, main_guard, read, run_dir


def main(argv):
    waves = read(os.path.join(run_dir(argv), "pole.dat"))
    pole = stage_pole(waves, phase_ends(waves), "s1", "v(kick1)")
    emit("fc_mhz", centre_mhz(pole))
    emit("radius", abs(pole))


if __name__ == "__main__":
    main_guard(main)
