"""Reader for ngspice raw files (binary or ASCII, one or more plots)."""

import numpy as np


class RawError(ValueError):
    pass


def _header(data, start):
    fields = {}
    names = []
    position = start
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError("raw file ends inside a header")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            return fields, names, line[:-1].lower(), position
        if line.startswith("Variables:"):
            try:
                count = int(fields.get("no. variables", "-1"))
            except ValueError:
                count = -1
            if count <= 0:
                raise RawError("variable count missing before the variable list")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError("raw file ends inside the variable list")
                parts = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(parts) < 3:
                    raise RawError(f"malformed variable line {parts!r}")
                names.append(parts[1].lower())
            continue
        if ":" not in line:
            if line.strip():
                raise RawError(f"unexpected header line {line!r}")
            continue
        key, value = line.split(":", 1)
        fields[key.strip().lower()] = value.strip()


def _plots(data):
    position = 0
    while position < len(data):
        if not data[position:].strip():
            return
        fields, names, kind, position = _header(data, position)
        try:
            points = int(fields["no. points"])
        except (KeyError, ValueError):
            raise RawError("point count missing or malformed") from None
        if points <= 0:
            raise RawError("plot holds no points")
        complex_data = "complex" in fields.get("flags", "")
        width = 2 if complex_data else 1
        count = len(names)
        if kind == "binary":
            size = points * count * width * 8
            chunk = data[position:position + size]
            if len(chunk) != size:
                raise RawError(
                    f"raw file truncated: {len(chunk)} of {size} data bytes")
            values = np.frombuffer(chunk, dtype="<f8").reshape(points, count * width)
            position += size
            if complex_data:
                values = values[:, 0::2] + 1j * values[:, 1::2]
        else:
            values = np.empty((points, count), dtype=complex if complex_data else float)
            lines = data[position:].split(b"\n")
            index = 0
            used = 0
            for point in range(points):
                for variable in range(count):
                    while index < len(lines) and not lines[index].strip():
                        used += len(lines[index]) + 1
                        index += 1
                    # the last piece has no newline after it: a value there may be cut short
                    if index >= len(lines) - 1:
                        raise RawError(f"raw file truncated at point {point}")
                    parts = lines[index].split()
                    used += len(lines[index]) + 1
                    index += 1
                    if variable == 0:
                        parts = parts[1:]
                    if len(parts) != 1:
                        raise RawError(f"malformed value line at point {point}")
                    text = parts[0].decode("latin-1")
                    try:
                        if complex_data:
                            real, imag = text.split(",")
                            values[point, variable] = complex(float(real), float(imag))
                        else:
                            values[point, variable] = float(text)
                    except ValueError:
                        raise RawError(f"malformed value {text!r} at point {point}") from None
            position += used
        yield fields.get("plotname", ""), dict(zip(names, values.T.copy()))


def read_raw(path, plot=None):
    """Vectors of the last plot in an ngspice raw file (or of the named plot), keyed by lower-case name."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data.startswith(b"Title:"):
        raise RawError(f"{path}: not an ngspice raw file")
    found = None
    for name, vectors in _plots(data):
        if plot is None or name.lower().startswith(plot.lower()):
            found = vectors
    if found is None:
        raise RawError(f"{path}: no plot named {plot!r}")
    for name, values in found.items():
        if not np.all(np.isfinite(values)):
            raise RawError(f"{path}: vector {name} holds non-finite values")
    return found


def vector(vectors, name):
    """One vector, failing clearly if the deck did not save it."""
    key = name.lower()
    if key not in vectors:
        raise RawError(f"vector {name} not in raw file (have {sorted(vectors)[:12]}...)")
    return vectors[key]
