import os

from measure.saturation import read_margins
from measure.waveform import MeasureError, emit, main_guard, run_dir

OPERATING_FILE = "gmcell_op.txt"
# the two cells with their outputs held off VM in opposite directions, and their gmbias
DUTS = ("xsatup", "xsatdown", "xub")


def least_margin(path, duts=DUTS):
    """Least vds - vdsat over the current-carrying devices of every instance in duts, and its device."""
    margins = read_margins(path, duts)
    for dut in duts:
        if not any(name.split(".")[0] == dut for name in margins):
            raise MeasureError(f"{path}: no current-carrying device of {dut}")
    least = min(margins, key=margins.get)
    return least, margins[least]


def main(argv):
    least, margin = least_margin(os.path.join(run_dir(argv), OPERATING_FILE))
    print(f"least saturation margin: {least}")
    emit("sat_margin_mv", 1e3 * margin)


if __name__ == "__main__":
    main_guard(main)
