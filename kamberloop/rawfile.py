"""Reader for ngspice raw files, binary and ASCII, real data."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Return the first plot of an ngspice raw file as a dict of name -> numpy array."""
    data = Path(path).read_bytes()
    header = {}
    names = []
    offset = 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = data[offset:end].decode("ascii", errors="replace").rstrip("\r")
        offset = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            if count <= 0:
                raise RawFileError(f"{path}: no variables")
            for _ in range(count):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                words = data[offset:end].decode("ascii", errors="replace").split()
                offset = end + 1
                if len(words) < 3:
                    raise RawFileError(f"{path}: unreadable variable line {words}")
                names.append(words[1].lower())
            continue
        if line in ("Binary:", "Values:"):
            break
        if ":" not in line:
            raise RawFileError(f"{path}: unreadable header line {line!r}")
        key, value = line.split(":", 1)
        header[key.strip().lower()] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise RawFileError(f"{path}: complex data is not supported")
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: no point count") from None
    if points <= 0:
        raise RawFileError(f"{path}: no points")
    count = len(names)

    if line == "Binary:":
        needed = points * count * 8
        if len(data) - offset < needed:
            raise RawFileError(f"{path}: {len(data) - offset} bytes of data, {needed} expected")
        values = np.frombuffer(data, dtype="<f8", count=points * count, offset=offset)
        values = values.reshape(points, count)
    else:
        numbers = data[offset:].decode("ascii", errors="replace").split()
        rows = []
        position = 0
        try:
            for point in range(points):
                if int(numbers[position]) != point:
                    raise RawFileError(f"{path}: point {point} is out of order")
                rows.append([float(word) for word in numbers[position + 1:position + 1 + count]])
                position += 1 + count
        except (IndexError, ValueError):
            raise RawFileError(f"{path}: data is cut short or garbled") from None
        values = np.array(rows)
        if values.shape != (points, count):
            raise RawFileError(f"{path}: data is cut short")

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data holds values that are not finite")
    return {name: values[:, column].copy() for column, name in enumerate(names)}
