import math
import os
import re

from measure.saturation import emit_least
from measure.waveform import MeasureError, emit, main_guard, run_dir

NOISE_FILE = "lnta_noise.txt"
OPERATING_FILE = "lnta_op.txt"
DUT = "xdut"
SOURCE = ("rsp", "rsn")
LISTED = 6  # contributors printed, largest first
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


def main(argv):
    folder = run_dir(argv)
    shares = noise_shares(read_values(os.path.join(folder, NOISE_FILE)))
    if shares.get("source", 0) <= 0:
        raise MeasureError("no source noise in the noise print")
    lnta = 1 - shares.get("bench", 0)
    emit("nf_db", 10 * math.log10(lnta / shares["source"]))
    for name, share in sorted(shares.items(), key=lambda item: -item[1])[:LISTED]:
        emit(f"noise_{name}_pct", 100 * share)
    emit_least(os.path.join(folder, OPERATING_FILE))


if __name__ == "__main__":
    main_guard(main)
