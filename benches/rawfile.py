"""Reader for ngspice binary raw files (real transient data)."""

import numpy as np


class RawError(Exception):
    pass


def read_raw(path, names=None):
    """Return {vector name: array} from a binary raw file written by ngspice `write`."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from None

    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    data = blob[marker + len(b"Binary:\n"):]

    count = points = None
    variables = []
    in_variables = False
    for line in header:
        if line.startswith("Flags:") and "complex" in line:
            raise RawError(f"{path}: complex data is not supported")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            fields = line.split()
            if len(fields) < 3:
                raise RawError(f"{path}: garbled variable line {line!r}")
            variables.append(fields[1].lower())
    if count is None or points is None or len(variables) != count:
        raise RawError(f"{path}: garbled header")

    expected = count * points * 8
    if len(data) < expected:
        raise RawError(f"{path}: {len(data)} data bytes, {expected} expected")
    table = np.frombuffer(data[:expected], dtype="<f8").reshape(points, count)
    vectors = {name: table[:, index].copy() for index, name in enumerate(variables)}

    if names is None:
        return vectors
    result = {}
    for name in names:
        key = name.lower()
        if key not in vectors:
            raise RawError(f"{path}: no vector {name}; have {sorted(vectors)}")
        result[name] = vectors[key]
    return result
