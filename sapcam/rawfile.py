"""Reader for ngspice raw files (binary or ASCII, real data)."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Return {vector name: numpy array} of the first plot in an ngspice raw file."""
    data = Path(path).read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: no data section")
        line = data[position:end].decode("ascii", "replace")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "0"))
            if count < 1:
                raise RawFileError(f"{path}: no variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: bad variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line.split(":")[0]
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()

    if "complex" in header.get("Flags", ""):
        raise RawFileError(f"{path}: complex data is not read")
    points = int(header.get("No. Points", "-1"))
    if points < 1:
        raise RawFileError(f"{path}: no points")
    width = len(names)

    if kind == "Binary":
        size = points * width * 8
        if len(data) - position < size:
            raise RawFileError(f"{path}: truncated, {len(data) - position} of {size} bytes")
        table = np.frombuffer(data, dtype="<f8", count=points * width, offset=position).reshape(points, width)
    else:
        words = data[position:].split()
        # ASCII: each point is an index followed by its values
        if len(words) < points * (width + 1):
            raise RawFileError(f"{path}: truncated ASCII data")
        table = np.empty((points, width))
        for point in range(points):
            chunk = words[point * (width + 1):(point + 1) * (width + 1)]
            table[point] = [float(word) for word in chunk[1:]]

    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}
    time = vectors.get("time")
    if time is None:
        raise RawFileError(f"{path}: no time vector")
    if np.any(np.diff(time) < 0):
        raise RawFileError(f"{path}: time is not monotonic")
    return vectors
