import os
import re
import subprocess


class SpiceError(Exception):
    pass


def run(deck, folder, timeout=900):
    """Run one deck in batch mode; any error line or a non-zero exit is a failure."""
    log_path = os.path.join(folder, os.path.basename(deck) + ".log")
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{deck}: ngspice ran past {timeout} s") from None
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exit {result.returncode}, see {log_path}")
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "singular matrix" in line.lower():
            raise SpiceError(f"{deck}: {line.strip()}")
    return text


def read_raw(path):
    """Vectors of one plot of an ASCII raw file, complex where the plot is complex."""
    if not os.path.isfile(path):
        raise SpiceError(f"{path}: no such raw file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        is_complex = "complex" in header["Flags"]
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: header is not that of an ASCII raw file") from None
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise SpiceError(f"{path}: bad variable line '{line}'")
        names.append(fields[1])
    index += 1 + count
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise SpiceError(f"{path}: no Values section")
    tokens = " ".join(lines[index + 1:]).split()
    values = {name: [] for name in names}
    position = 0
    for _ in range(points):
        position += 1
        for name in names:
            if position >= len(tokens):
                raise SpiceError(f"{path}: values end early")
            text = tokens[position]
            position += 1
            try:
                if is_complex:
                    real, imag = text.split(",")
                    values[name].append(complex(float(real), float(imag)))
                else:
                    values[name].append(float(text))
            except ValueError:
                raise SpiceError(f"{path}: '{text}' is not a number") from None
    if position != len(tokens):
        raise SpiceError(f"{path}: {len(tokens) - position} values left over")
    return values
