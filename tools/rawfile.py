import os
import re

import numpy as np


class RawFileError(Exception):
    pass


class MeasurementError(Exception):
    pass


class RawData:
    def __init__(self, path, title, plotname, names, types, vectors):
        self.path = path
        self.title = title
        self.plotname = plotname
        self.names = names
        self.types = types
        self.vectors = vectors
        self.points = len(vectors[names[0]])

        # An operating point has no scale vector, so its first vector is a node
        if plotname.lower().startswith("operating point"):
            self.time = None
        else:
            self.time = vectors[names[0]]

    def signal(self, name):
        wanted = _key(name)
        matches = [stored for stored in self.names if _key(stored) == wanted]
        if not matches:
            raise RawFileError(
                f"{self.path}: no signal '{name}' (has {', '.join(self.names)})")
        if len(matches) > 1:
            raise RawFileError(
                f"{self.path}: signal '{name}' is ambiguous ({', '.join(matches)})")
        return self.vectors[matches[0]]


def _key(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match.group(1) if match else name


# READER

def _header_int(fields, key, path):
    if key not in fields:
        raise RawFileError(f"{path}: header has no '{key}' line")
    try:
        value = int(fields[key])
    except ValueError:
        raise RawFileError(f"{path}: bad '{key}' value '{fields[key]}'") from None
    if value < 1:
        raise RawFileError(f"{path}: '{key}' is {value}")
    return value


def _next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends without a Binary: or Values: section")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def read(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"cannot read raw file: {error}") from None
    if not data:
        raise RawFileError(f"{path}: file is empty")

    fields = {}
    names, types = [], []
    position = 0
    section = None

    while section is None:
        line, position = _next_line(data, position, path)
        if not line.strip():
            continue
        key, colon, rest = line.partition(":")
        key = key.strip()
        if not colon:
            raise RawFileError(f"{path}: garbled header line '{line[:60]}'")

        if key in ("Binary", "Values"):
            section = key
        elif key == "Variables":
            count = _header_int(fields, "No. Variables", path)
            pending = [rest] if rest.strip() else []
            while len(names) < count:
                if pending:
                    entry = pending.pop()
                else:
                    entry, position = _next_line(data, position, path)
                parts = entry.split()
                if len(parts) < 3 or parts[0] != str(len(names)):
                    raise RawFileError(f"{path}: garbled variable line '{entry.strip()[:60]}'")
                if parts[1] in names:
                    raise RawFileError(f"{path}: variable '{parts[1]}' is listed twice")
                names.append(parts[1])
                types.append(parts[2])
        else:
            fields[key] = rest.strip()

    if "Plotname" not in fields:
        raise RawFileError(f"{path}: header has no 'Plotname' line")
    count = _header_int(fields, "No. Variables", path)
    points = _header_int(fields, "No. Points", path)
    if len(names) != count:
        raise RawFileError(f"{path}: header lists {len(names)} of {count} variables")

    flags = set(fields.get("Flags", "").lower().split())
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data is not supported")
    if "real" not in flags or not flags <= {"real", "padded"}:
        raise RawFileError(f"{path}: unsupported flags '{fields.get('Flags', '')}'")

    # Data
    body = data[position:]
    if section == "Binary":
        table = _binary(body, points, count, path)
    else:
        table = _ascii(body, points, count, path)

    if not np.all(np.isfinite(table)):
        column = int(np.argwhere(~np.isfinite(table))[0][1])
        raise RawFileError(f"{path}: non-finite value in '{names[column]}'")

    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}
    raw = RawData(path, fields.get("Title", ""), fields["Plotname"], names,
                  dict(zip(names, types)), vectors)

    if raw.time is not None and types[0] == "time" and np.any(np.diff(raw.time) < 0):
        raise RawFileError(f"{path}: time runs backwards")
    return raw


def _binary(body, points, count, path):
    expected = points * count * 8
    if len(body) < expected:
        raise RawFileError(
            f"{path}: truncated, {len(body)} of {expected} data bytes")
    if len(body) > expected:
        if body[expected:].lstrip().startswith(b"Title:"):
            raise RawFileError(f"{path}: holds more than one plot")
        raise RawFileError(f"{path}: {len(body) - expected} bytes after the data")
    return np.frombuffer(body, dtype="<f8").reshape(points, count)


def _ascii(body, points, count, path):
    text = body.decode("latin-1")

    # A file cut inside the last number still parses, so demand the final newline
    if not text.endswith("\n"):
        raise RawFileError(f"{path}: truncated, data does not end with a newline")

    tokens = text.split()
    expected = points * (count + 1)
    if len(tokens) < expected:
        raise RawFileError(
            f"{path}: truncated, {len(tokens)} of {expected} data fields")
    if len(tokens) > expected:
        if tokens[expected].startswith("Title:"):
            raise RawFileError(f"{path}: holds more than one plot")
        raise RawFileError(f"{path}: {len(tokens) - expected} fields after the data")

    table = np.empty((points, count))
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{path}: point {point} is numbered '{row[0]}'")
        try:
            table[point] = [float(value) for value in row[1:]]
        except ValueError:
            raise RawFileError(f"{path}: garbled value at point {point}") from None
    return table


# WAVEFORMS

# Linear interpolation between the samples on either side of level
def crossings(time, values, level, rising):
    below = values < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasurementError(f"{instant:.6g} s is outside the record")
    return float(np.interp(instant, time, values))


# Last instant at which values leave reference +/- band, or None if they never do
def last_exit(time, values, reference, band):
    deviation = values - reference
    outside = np.nonzero(np.abs(deviation) > band)[0]
    if outside.size == 0:
        return None
    index = outside[-1]
    if index == len(time) - 1:
        return float(time[-1])
    edge = band if deviation[index] > 0 else -band
    d0, d1 = deviation[index], deviation[index + 1]
    t0, t1 = time[index], time[index + 1]
    return float(t0 + (edge - d0) * (t1 - t0) / (d1 - d0))


# SCRIPT INPUT AND OUTPUT

def run_folder_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RawFileError(f"no raw file given and SIGNOFF_DIR is not set (looking for {name})")
    return os.path.join(folder, name)


def print_figures(figures):
    for name, value in figures:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
