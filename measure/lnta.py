import math
import os
import re

from measure.waveform import MeasureError, emit, main_guard, run_dir

NOISE_FILE = "lnta_noise.txt"
OPERATING_FILE = "lnta_op.txt"
DUT = "xdut"
SOURCE = ("rsp", "rsn")
LISTED = 6  # contributors printed, largest first
IDLE_CURRENT_A = 10e-9  # below this a device is switched off
PARTS = re.compile(r"\.(id|rd|rs|rg|1overf|igs|igd|igb|corl|rbsb|rbps|rbpd|rbpb|rbdb)$")


def read_values(path):
    """Lines 'name = number' of an ngspice print, as a dict."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for line in handle:
            name, equals, number = line.partition("=")
            if not equals:
                continue
            try:
                values[name.strip()] = float(number)
            except ValueError:
                pass
    return values


def instance(name):
    """Instance path of one device total in a noise print, or None for a partial generator."""
    if name.endswith("_thermal") or name.endswith("_1overf") or PARTS.search(name):
        return None
    if name.startswith("onoise.m."):
        path = name[len("onoise.m."):]
        return path[:path.rfind(".")]
    if name.startswith("onoise_r."):
        path = name[len("onoise_r."):].split(".")
        return ".".join(path[:-2]) if len(path) > 2 else ".".join(path[:-1])
    if name.startswith("onoise_") and name != "onoise_spectrum":
        return name[len("onoise_"):]
    return None


def group(path):
    """Matched units share one name up to their index, and the source is one group."""
    if path in SOURCE:
        return "source"
    parts = path.split(".")
    if parts[0] != DUT:
        return "bench"
    return re.sub(r"\d+$", "", parts[1])


def noise_shares(values):
    total = values.get("onoise_spectrum")
    if not total or total <= 0:
        raise MeasureError("no output noise in the noise print")
    shares = {}
    for name, value in values.items():
        path = instance(name)
        if path is None:
            continue
        key = group(path)
        shares[key] = shares.get(key, 0.0) + value / total
    counted = sum(shares.values())
    if abs(counted - 1) > 0.01:
        raise MeasureError(f"device totals add to {counted:.4f} of the output noise")
    return shares


def read_margins(path):
    """Least |vds| - |vdsat| of every DUT device in an ngspice 'show m : vds vdsat id' print.

    A device that carries no drain current (an open start-up switch, or the idle half of a
    timer inverter) has no saturation to keep, so it is left out. A print without id rows
    counts every device.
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
                if len(parts) <= 2 or parts[1] != DUT:
                    continue
                if flow is not None and abs(flow) < IDLE_CURRENT_A:
                    continue
                margins[parts[2]] = abs(drain) - abs(saturation)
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
                rows[fields[0]] = [float(field) for field in fields[1:]]
    close_block()
    if not margins:
        raise MeasureError(f"{path}: no device of {DUT}")
    return margins


def main(argv):
    folder = run_dir(argv)
    shares = noise_shares(read_values(os.path.join(folder, NOISE_FILE)))
    if shares.get("source", 0) <= 0:
        raise MeasureError("no source noise in the noise print")
    lnta = 1 - shares.get("bench", 0)
    emit("nf_db", 10 * math.log10(lnta / shares["source"]))
    for name, share in sorted(shares.items(), key=lambda item: -item[1])[:LISTED]:
        emit(f"noise_{name}_pct", 100 * share)
    margins = read_margins(os.path.join(folder, OPERATING_FILE))
    least = min(margins, key=margins.get)
    print(f"least saturation margin: {least}")
    emit("sat_margin_mv", 1e3 * margins[least])


if __name__ == "__main__":
    main_guard(main)
