#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rawfile.py: ngspice binary raw file reader
# ----------------------------------------------------------------------------
import numpy as np


class RawError(Exception):
    pass


class Waveforms:
    """Vectors of one transient, one column each, names in lower case."""

    def __init__(self, names, data, path):
        self.names = names
        self.data = data
        self.path = path
        self.index = {name: column for column, name in enumerate(names)}

    def has(self, name):
        return name.lower() in self.index

    def vector(self, name):
        if name.lower() not in self.index:
            raise RawError(f"{self.path}: no vector {name}")
        return self.data[:, self.index[name.lower()]]

    def columns(self, names):
        missing = [name for name in names if name.lower() not in self.index]
        if missing:
            shown = ", ".join(missing[:8]) + (f" and {len(missing) - 8} more" if len(missing) > 8 else "")
            raise RawError(f"{self.path}: no vector {shown}")
        return self.data[:, [self.index[name.lower()] for name in names]]


def read(path):
    """The first plot of a binary raw file."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None

    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary data (the deck must write a binary raw file)")
    header = content[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawError(f"{path}: cannot read the variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        in_variables = key == "Variables"
        fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("Flags", "").lower():
        raise RawError(f"{path}: complex data, a transient is expected")
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed against {count} announced")
    if len(set(names)) != count:
        raise RawError(f"{path}: a variable is listed twice")

    start = marker + len(b"Binary:\n")
    size = count * points * 8
    if len(content) - start < size:
        raise RawError(f"{path}: {len(content) - start} bytes of data against {size} for {points} points")
    data = np.frombuffer(content, dtype="<f8", count=count * points, offset=start).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise RawError(f"{path}: data that is not a finite number")
    return Waveforms(names, data, path)

