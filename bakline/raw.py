"""ngspice raw file reader"""
import os
import re

import numpy as np


class RawError(Exception):
    pass


class Plot:
    def __init__(self, title, name, variables, data):
        self.title = title
        self.name = name
        self.variables = variables
        self.data = data

    def _key(self, name):
        key = name.lower()
        if key in self.variables:
            return key

        # Read i(name) from the branch vector name#branch when only that is present
        match = re.fullmatch(r"i\((.+)\)", key)
        if match and f"{match.group(1)}#branch" in self.variables:
            return f"{match.group(1)}#branch"
        return None

    def __contains__(self, name):
        return self._key(name) is not None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            raise RawError(f"no vector '{name}' in plot '{self.name}' "
                           f"(has {', '.join(self.variables)})")
        return self.data[:, self.variables.index(key)]


def _header(stream, path):
    fields = {}
    names = []
    while True:
        line = stream.readline()
        if not line:
            raise RawError(f"{path}: header ends before its data")
        text = line.decode("ascii", errors="replace").rstrip("\r\n")
        if text.startswith("Binary:") or text.startswith("Values:"):
            return fields, names, text.split(":")[0]
        if text.startswith("Variables:"):
            try:
                count = int(fields.get("no. variables", "0"))
            except ValueError as error:
                raise RawError(f"{path}: garbled variable count") from error
            for _ in range(count):
                entry = stream.readline().decode("ascii", errors="replace").split()
                if len(entry) < 3:
                    raise RawError(f"{path}: garbled variable list")
                names.append(entry[1].lower())
            continue
        if ":" not in text:
            raise RawError(f"{path}: garbled header line '{text[:60]}'")
        key, value = text.split(":", 1)
        key = key.strip().lower()
        if not fields and key != "title":
            raise RawError(f"{path}: header does not begin with a title line")
        fields[key] = value.strip()


def read(path):
    """Return every plot of an ngspice raw file; any damage raises RawError."""
    if not os.path.isfile(path):
        raise RawError(f"{path}: no such raw file")
    plots = []
    with open(path, "rb") as stream:
        while True:
            start = stream.read(1)
            if not start:
                break
            stream.seek(-1, os.SEEK_CUR)
            fields, names, form = _header(stream, path)
            if form != "Binary":
                raise RawError(f"{path}: only binary raw files are read")
            try:
                nvars = int(fields["no. variables"])
                npoints = int(fields["no. points"])
            except (KeyError, ValueError) as error:
                raise RawError(f"{path}: header lacks its counts") from error
            if nvars < 0 or npoints < 0:
                raise RawError(f"{path}: negative counts in its header")
            if len(names) != nvars or nvars == 0:
                raise RawError(f"{path}: variable list does not match its count")
            complex_data = "complex" in fields.get("flags", "")
            width = 2 * nvars if complex_data else nvars
            size = 8 * width * npoints
            payload = stream.read(size)
            if len(payload) != size:
                raise RawError(f"{path}: truncated, {len(payload)} of {size} data bytes")
            values = np.frombuffer(payload, dtype="<f8").reshape(npoints, width)
            if complex_data:
                values = values[:, 0::2] + 1j * values[:, 1::2]
            if not np.all(np.isfinite(values)):
                raise RawError(f"{path}: data holds NaN or infinity")
            plots.append(Plot(fields.get("title", ""), fields.get("plotname", ""),
                              names, values))
            while True:
                position = stream.tell()
                byte = stream.read(1)
                if byte not in (b"\n", b"\r"):
                    if byte:
                        stream.seek(position)
                    break
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots


def last_plot(path, kind=None):
    """Return the last plot, or the last whose name starts with kind."""
    plots = read(path)
    if kind:
        plots = [plot for plot in plots if plot.name.lower().startswith(kind.lower())]
        if not plots:
            raise RawError(f"{path}: no {kind} plot")
    return plots[-1]
