"""ngspice raw files."""

import logging
import os

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException

# spicelib logs every file it opens at INFO
logging.getLogger("spicelib").setLevel(logging.WARNING)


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

        # accept a bare node name for its voltage, as the ngspice front end does
        return self._lookup.get(f"v({lowered})")

    def __repr__(self):
        return (
            f"RawPlot({self.plotname!r}, {len(self.variables)} vectors, "
            f"{len(self)} points)"
        )


def read_raw(path):
    """First plot of an ngspice raw file, binary or ASCII, its values read by spicelib."""
    path = os.fspath(path)
    with open(path, "rb") as handle:
        content = handle.read()
    if not content:
        raise RawFileError(f"{path}: empty file")
    points, names = check_layout(path, content)

    # read the values, which spicelib parses only when a trace is asked for
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        header = raw.get_raw_property()
        variables = list(raw.get_trace_names())
        waves = {name: np.asarray(raw.get_trace(name).get_wave(0)) for name in variables}
        types = {name: raw.get_trace(name).whattype for name in variables}
    except (SpiceReadException, ValueError, KeyError, IndexError, EOFError) as error:
        raise RawFileError(f"{path}: {error}") from None
    if [name.lower() for name in variables] != [name.lower() for name in names]:
        raise RawFileError(f"{path}: spicelib read vectors {variables}, the header lists {names}")

    flags = str(header.get("Flags", "real")).lower()
    data = {}
    for name, wave in waves.items():
        if wave.shape != (points,):
            raise RawFileError(f"{path}: {name} holds {wave.size} points, the header {points}")
        if not np.all(np.isfinite(wave)):
            raise RawFileError(f"{path}: {name} holds a value that is not finite")
        data[name] = np.ascontiguousarray(wave if "complex" in flags else wave.real.astype(float))
    return RawPlot(path, header.get("Title", ""), header.get("Plotname", ""), flags,
                   variables, types, data)


def check_layout(path, content):
    """Point count and vector names of the first plot, once its header and length hold.

    spicelib reads a file whose data runs short of its header, or on into stray bytes,
    without a word, so the header is checked line by line and the data block is measured.
    """
    fields, names, position, line_number = {}, [], 0, 0
    while True:
        if position >= len(content):
            raise RawFileError(f"{path}: garbled header, no 'Binary:' or 'Values:' line "
                               "before the end of the file")
        end = content.find(b"\n", position)
        end = len(content) if end < 0 else end
        line = content[position:end].decode("latin-1").rstrip("\r")
        position, line_number = end + 1, line_number + 1
        if not line.strip():
            continue
        if ":" not in line:
            raise RawFileError(f"{path}: garbled header at line {line_number}: {line[:60]!r}")
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            break
        if key != "variables":
            fields.setdefault(key, value.strip())
            continue

        # list exactly the announced vectors, numbered from zero
        count = _count(path, fields, "no. variables")
        for index in range(count):
            end = content.find(b"\n", position)
            if end < 0:
                raise RawFileError(f"{path}: header ends inside the 'Variables:' section")
            entry = content[position:end].decode("latin-1").split()
            position, line_number = end + 1, line_number + 1
            if len(entry) < 3 or entry[0] != str(index):
                raise RawFileError(f"{path}: garbled 'Variables:' entry {index} at line "
                                   f"{line_number}: {' '.join(entry)!r}")
            names.append(entry[1])
    if not names:
        raise RawFileError(f"{path}: garbled header, no 'Variables:' section before '{line.strip()}'")
    points = _count(path, fields, "no. points")
    if len({name.lower() for name in names}) != len(names):
        raise RawFileError(f"{path}: duplicate vector names in the header")

    # measure the data block against the header
    width = 2 if "complex" in fields.get("flags", "real").lower() else 1
    if key == "binary":
        point_bytes = 8 * len(names) * width
        available = len(content) - position
        if available < point_bytes * points:
            raise RawFileError(f"{path}: truncated binary data, header gives {points} points but "
                               f"only {available // point_bytes} complete points follow")
        rest = content[position + point_bytes * points:].lstrip()
        if rest and not rest.startswith(b"Title:"):
            raise RawFileError(f"{path}: {len(rest)} unexpected bytes after the {points} points "
                               "announced in the header")
    else:
        text = content[position:].decode("latin-1")
        following = text.find("\nTitle:")
        text = text if following < 0 else text[:following + 1]
        rows = len(text.split()) // (len(names) + 1)
        if not text.endswith("\n") or rows < points:
            raise RawFileError(f"{path}: truncated ASCII data, header gives {points} points but "
                               f"the file ends inside point {rows}")
    return points, names


def _count(path, fields, key):
    label = {"no. variables": "No. Variables:", "no. points": "No. Points:"}[key]
    if key not in fields:
        raise RawFileError(f"{path}: garbled header, no '{label}' line")
    try:
        value = int(fields[key])
    except ValueError:
        raise RawFileError(f"{path}: garbled header, '{label}' is {fields[key]!r}, "
                           "not a whole number") from None
    if value < 1:
        raise RawFileError(f"{path}: header gives '{label}' as {value}")
    return value
