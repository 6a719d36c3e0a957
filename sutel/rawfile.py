"""ngspice raw file reader."""

import os

import numpy as np


class RawFileError(ValueError):
    pass


class RawPlot:
    def __init__(self, path, title, plotname, flags, variables, types, data):
        self.path = path
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.variables = variables
        self.types = types
        self.data = data
        self._lookup = {name.lower(): name for name in variables}

    @property
    def scale(self):
        return self.data[self.variables[0]]

    @property
    def is_complex(self):
        return "complex" in self.flags

    def __len__(self):
        return len(self.scale)

    def __contains__(self, name):
        return self._resolve(name) is not None

    def __getitem__(self, name):
        key = self._resolve(name)
        if key is None:
            raise KeyError(
                f"{self.path}: no vector {name!r} in plot {self.plotname!r}; "
                f"it holds {', '.join(self.variables)}"
            )
        return self.data[key]

    def _resolve(self, name):
        lowered = str(name).lower()
        if lowered in self._lookup:
            return self._lookup[lowered]

        # Accept a bare node name for its voltage, as the ngspice front end does
        return self._lookup.get(f"v({lowered})")

    def __repr__(self):
        return (
            f"RawPlot({self.plotname!r}, {len(self.variables)} vectors, "
            f"{len(self)} points)"
        )


def read_raw(path):
    path = os.fspath(path)
    with open(path, "rb") as handle:
        content = handle.read()
    if not content:
        raise RawFileError(f"{path}: empty file")

    header, start, kind = _parse_header(path, content)
    if kind == "binary":
        rows = _read_binary(path, content, start, header)
    else:
        rows = _read_ascii(path, content, start, header)

    variables = header["variables"]
    data = {name: np.ascontiguousarray(rows[:, index]) for index, name in enumerate(variables)}
    return RawPlot(
        path,
        header.get("title", ""),
        header.get("plotname", ""),
        header["flags"],
        variables,
        dict(zip(variables, header["types"])),
        data,
    )


_LABELS = {"no. variables": "No. Variables:", "no. points": "No. Points:"}


def _count(path, fields, key):
    if key not in fields:
        raise RawFileError(f"{path}: garbled header, no '{_LABELS[key]}' line")
    text = fields[key]
    try:
        value = int(text)
    except ValueError:
        raise RawFileError(
            f"{path}: garbled header, '{_LABELS[key]}' is {text!r}, not a whole number"
        ) from None
    if value < 1:
        raise RawFileError(f"{path}: header gives '{_LABELS[key]}' as {value}")
    return value


def _parse_header(path, content):
    fields = {}
    variables = []
    types = []
    position = 0
    line_number = 0
    while True:
        if position >= len(content):
            raise RawFileError(
                f"{path}: garbled header, no 'Binary:' or 'Values:' line before the end of the file"
            )
        end = content.find(b"\n", position)
        if end < 0:
            end = len(content)
        line = content[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        line_number += 1

        if not line.strip():
            continue
        if ":" not in line:
            raise RawFileError(f"{path}: garbled header at line {line_number}: {line[:60]!r}")
        key, _, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()

        if key in ("binary", "values"):
            if not variables:
                raise RawFileError(
                    f"{path}: garbled header, no 'Variables:' section before '{line.strip()}'"
                )
            break

        if key == "variables":
            count = _count(path, fields, "no. variables")
            _count(path, fields, "no. points")

            # Read exactly the announced number of vector lines
            for index in range(count):
                end = content.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: header ends inside the 'Variables:' section")
                entry = content[position:end].decode("latin-1").split()
                position = end + 1
                line_number += 1
                if len(entry) < 3 or entry[0] != str(index):
                    raise RawFileError(
                        f"{path}: garbled 'Variables:' entry {index} at line {line_number}: "
                        f"{' '.join(entry)!r}"
                    )
                variables.append(entry[1])
                types.append(entry[2])
            continue

        fields.setdefault(key, value)

    lowered = [name.lower() for name in variables]
    if len(set(lowered)) != len(lowered):
        raise RawFileError(f"{path}: duplicate vector names in the header")

    flags = fields.get("flags", "real").lower()
    if "complex" not in flags and "real" not in flags:
        raise RawFileError(f"{path}: unknown 'Flags:' value {flags!r}")

    header = {
        "title": fields.get("title", ""),
        "plotname": fields.get("plotname", ""),
        "flags": flags,
        "points": _count(path, fields, "no. points"),
        "variables": variables,
        "types": types,
    }
    return header, position, key


def _read_binary(path, content, start, header):
    columns = len(header["variables"])
    points = header["points"]
    complex_data = "complex" in header["flags"]
    width = 2 if complex_data else 1
    point_bytes = 8 * columns * width
    needed = point_bytes * points
    available = len(content) - start

    if available < needed:
        raise RawFileError(
            f"{path}: truncated binary data, header gives {points} points but only "
            f"{available // point_bytes} complete points ({available} of {needed} bytes) follow"
        )

    # Anything after the block must be the next plot, or the point count is wrong
    rest = content[start + needed:].lstrip()
    if rest and not rest.startswith(b"Title:"):
        raise RawFileError(
            f"{path}: {len(content) - start - needed} unexpected bytes after the "
            f"{points} points announced in the header"
        )

    values = np.frombuffer(content, dtype="<f8", count=points * columns * width, offset=start)
    if complex_data:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, columns)


def _read_ascii(path, content, start, header):
    columns = len(header["variables"])
    points = header["points"]
    complex_data = "complex" in header["flags"]

    text = content[start:].decode("latin-1")
    following = text.find("\nTitle:")
    if following >= 0:
        text = text[:following + 1]

    # ngspice ends every point with a newline, so a missing one means a cut file
    tokens = text.split()
    per_point = columns + 1
    if not text.endswith("\n"):
        raise RawFileError(
            f"{path}: truncated ASCII data, header gives {points} points but the file "
            f"ends inside point {(len(tokens) - 1) // per_point}"
        )

    if len(tokens) < points * per_point:
        raise RawFileError(
            f"{path}: truncated ASCII data, header gives {points} points but only "
            f"{len(tokens) // per_point} complete points follow"
        )
    if len(tokens) > points * per_point:
        raise RawFileError(
            f"{path}: {len(tokens) - points * per_point} unexpected values after the "
            f"{points} points announced in the header"
        )

    table = np.array(tokens, dtype=object).reshape(points, per_point)
    for point, label in enumerate(table[:, 0]):
        if label != str(point):
            raise RawFileError(
                f"{path}: garbled ASCII data, point {point} is labelled {label!r}"
            )

    if not complex_data:
        try:
            return table[:, 1:].astype(float)
        except ValueError:
            pass

    # Convert value by value, so that a bad one can be named
    rows = np.empty((points, columns), dtype=complex if complex_data else float)
    for point in range(points):
        for column in range(columns):
            token = table[point, column + 1]
            try:
                rows[point, column] = _parse_value(token, complex_data)
            except ValueError:
                raise RawFileError(
                    f"{path}: unparseable value {token!r} for "
                    f"{header['variables'][column]!r} at point {point}"
                ) from None
    return rows


def _parse_value(token, complex_data):
    if complex_data:
        real, separator, imaginary = token.partition(",")
        if not separator:
            raise ValueError(token)
        return complex(float(real), float(imaginary))
    return float(token)
