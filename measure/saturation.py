import os

from measure.waveform import MeasureError, emit

IDLE_CURRENT_A = 10e-9  # below this a device is switched off


def read_margins(path, duts=("xdut",), closed_v=None):
    """|vds| - |vdsat| of every device under the instances duts, from an ngspice
    'show m : vds vdsat id' print, keyed by its path below the top (xdut.xinp).

    A device that carries no drain current (an open start-up switch, or the idle half of a
    timer inverter) has no saturation to keep, so it is left out. A print without id rows
    counts every device. With closed_v given, a device with less than that across it is
    taken for a closed switch, which works in triode by design, and is left out too.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    margins = {}
    rows = {}

    def close_block():
        devices, vds, vdsat = rows.get("device"), rows.get("vds"), rows.get("vdsat")
        if devices and vds and vdsat:
            current = rows.get("id") or [None] * len(devices)
            if not len(vds) == len(vdsat) == len(current) == len(devices):
                raise MeasureError(f"{path}: a block of the print has rows of unequal length")
            for name, drain, saturation, flow in zip(devices, vds, vdsat, current):
                parts = name.split(".")
                if len(parts) <= 2 or parts[1] not in duts:
                    continue
                if flow is not None and abs(flow) < IDLE_CURRENT_A:
                    continue
                if closed_v is not None and abs(drain) < closed_v:
                    continue
                margins[".".join(parts[1:-1])] = abs(drain) - abs(saturation)
        rows.clear()

    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "device":
                close_block()
                rows["device"] = fields[1:]
            elif fields[0] in ("vds", "vdsat", "id") and "device" in rows:
                try:
                    rows[fields[0]] = [float(field) for field in fields[1:]]
                except ValueError:
                    raise MeasureError(f"{path}: not a number in the {fields[0]} row") from None
    close_block()
    if not margins:
        raise MeasureError(f"{path}: no device of {', '.join(duts)}")
    return margins


def emit_least(path, duts=("xdut",), closed_v=None):
    """Print the least margin as sat_margin_mv, with the device that sets it."""
    margins = read_margins(path, duts, closed_v)
    least = min(margins, key=margins.get)
    print(f"least saturation margin: {least}")
    emit("sat_margin_mv", 1e3 * margins[least])
