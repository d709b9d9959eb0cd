"""Reader for ngspice raw files (binary or ASCII, real data; binary complex data)."""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {vector name in lower case: numpy array} of the first plot in the file."""
    with open(path, "rb") as stream:
        blob = stream.read()
    if not blob:
        raise RawError(f"{path}: empty raw file")

    header, names, points, kind, offset = {}, [], None, None, 0
    lines = iter(blob.split(b"\n"))
    while True:
        try:
            line = next(lines)
        except StopIteration:
            raise RawError(f"{path}: no data section") from None
        offset += len(line) + 1
        text = line.decode("latin-1").rstrip("\r")
        key, _, value = text.partition(":")
        if key == "Variables":
            count = int(header["No. Variables"])
            for _ in range(count):
                entry = next(lines)
                offset += len(entry) + 1
                words = entry.decode("latin-1").split()
                if len(words) < 3:
                    raise RawError(f"{path}: garbled variable line {entry!r}")
                names.append(words[1].lower())
            continue
        if key in ("Binary", "Values"):
            kind = key
            break
        header[key.strip()] = value.strip()

    complex_data = "complex" in header.get("Flags", "")
    try:
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no point count") from None
    count = len(names)
    if not count:
        raise RawError(f"{path}: no variables")

    if kind == "Binary":
        width = 2 if complex_data else 1
        if len(blob) - offset < points * count * 8 * width:
            raise RawError(f"{path}: {points} points announced, fewer stored")
        data = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=offset)
        if complex_data:
            data = data[0::2] + 1j * data[1::2]
        table = data.reshape(points, count)
    elif complex_data:
        raise RawError(f"{path}: complex data is read only from binary raw files")
    else:
        words = blob[offset:].decode("latin-1").split()
        numbers = []
        for word in words:
            try:
                numbers.append(float(word))
            except ValueError:
                continue
        # ASCII rows start with the point index, then one value a variable
        if len(numbers) < points * (count + 1):
            raise RawError(f"{path}: {points} points announced, fewer stored")
        table = np.array(numbers[: points * (count + 1)]).reshape(points, count + 1)[:, 1:]
    return {name: table[:, index].copy() for index, name in enumerate(names)}
