"""Reader for ngspice raw files (binary and ASCII), one or more plots a file."""
import numpy as np

from . import MeasureError

_HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points")


class Plot:
    """One plot of a raw file: its name, flags and vectors (numpy arrays by lower-case name)."""

    def __init__(self, name, flags, names, data):
        self.name = name
        self.flags = flags
        self.names = names
        self.vectors = {n.lower(): data[:, i] for i, n in enumerate(names)}

    def __getitem__(self, key):
        try:
            return self.vectors[key.lower()]
        except KeyError:
            raise MeasureError(f"plot '{self.name}' has no vector '{key}' (has: {', '.join(self.names)})") from None

    def __contains__(self, key):
        return key.lower() in self.vectors

    @property
    def scale(self):
        return self.vectors[self.names[0].lower()]


def _readline(buf, pos):
    end = buf.find(b"\n", pos)
    if end < 0:
        raise MeasureError("raw file ends inside a header line (truncated)")
    return buf[pos:end].decode("latin-1").rstrip("\r"), end + 1


def parse(buf, source="raw file"):
    """Parse the bytes of a raw file into a list of Plot. Raises MeasureError on any defect."""
    plots, pos = [], 0
    if not buf.strip():
        raise MeasureError(f"{source} is empty")
    while pos < len(buf):
        if not buf[pos:].strip():
            break
        header = {}
        names = []
        while True:
            line, pos = _readline(buf, pos)
            key, sep, value = line.partition(":")
            low = key.strip().lower()
            if low in _HEADER_KEYS and sep:
                header[low] = value.strip()
            elif low == "command" or low == "option":
                continue
            elif low == "variables" and sep:
                try:
                    nvars = int(header["no. variables"])
                except (KeyError, ValueError):
                    raise MeasureError(f"{source}: 'Variables:' before a valid 'No. Variables:'") from None
                for _ in range(nvars):
                    vline, pos = _readline(buf, pos)
                    parts = vline.split()
                    if len(parts) < 3 or not parts[0].isdigit():
                        raise MeasureError(f"{source}: unreadable variable line {vline!r}")
                    names.append(parts[1])
            elif low in ("binary", "values") and sep:
                break
            elif line.strip() == "":
                continue
            else:
                raise MeasureError(f"{source}: unexpected header line {line!r}")
        for key in ("plotname", "flags", "no. variables", "no. points"):
            if key not in header:
                raise MeasureError(f"{source}: header lacks '{key}'")
        try:
            npoints = int(header["no. points"])
        except ValueError:
            raise MeasureError(f"{source}: bad point count {header['no. points']!r}") from None
        nvars = len(names)
        if nvars == 0 or npoints <= 0:
            raise MeasureError(f"{source}: plot '{header['plotname']}' holds no data")
        complex_ = "complex" in header["flags"].lower()
        width = 2 if complex_ else 1
        if low == "binary":
            nbytes = 8 * width * nvars * npoints
            chunk = buf[pos:pos + nbytes]
            if len(chunk) < nbytes:
                raise MeasureError(f"{source}: truncated: plot '{header['plotname']}' needs {nbytes} bytes "
                                   f"of data, has {len(chunk)}")
            raw = np.frombuffer(chunk, dtype="<f8").reshape(npoints, nvars * width)
            pos += nbytes
        else:
            rows = []
            for _ in range(npoints):
                row = []
                for j in range(nvars):
                    if pos >= len(buf):
                        raise MeasureError(f"{source}: truncated ASCII data in plot '{header['plotname']}'")
                    line, pos = _readline(buf, pos)
                    fields = line.split()
                    if j == 0:
                        if len(fields) != 2:
                            raise MeasureError(f"{source}: unreadable data line {line!r}")
                        fields = fields[1:]
                    if len(fields) != 1:
                        raise MeasureError(f"{source}: unreadable data line {line!r}")
                    try:
                        parts = [float(x) for x in fields[0].split(",")]
                    except ValueError:
                        raise MeasureError(f"{source}: unreadable number in {line!r}") from None
                    if len(parts) != width:
                        raise MeasureError(f"{source}: expected {width} number(s) in {line!r}")
                    row.extend(parts)
                rows.append(row)
            raw = np.array(rows, dtype=float)
        if not np.all(np.isfinite(raw)):
            raise MeasureError(f"{source}: plot '{header['plotname']}' holds NaN or infinite values")
        if complex_:
            data = raw[:, 0::2] + 1j * raw[:, 1::2]
        else:
            data = raw
        plots.append(Plot(header["plotname"], header["flags"], names, data))
    if not plots:
        raise MeasureError(f"{source} holds no plot")
    return plots


def read(path):
    """All plots of the raw file at path."""
    try:
        with open(path, "rb") as fh:
            buf = fh.read()
    except OSError as err:
        raise MeasureError(f"cannot read raw file {path}: {err}") from None
    return parse(buf, str(path))


def read_plot(path, name=None):
    """The plot whose name contains `name` (case-insensitive), or the only plot."""
    plots = read(path)
    if name is None:
        if len(plots) != 1:
            raise MeasureError(f"{path} holds {len(plots)} plots; name one")
        return plots[0]
    found = [p for p in plots if name.lower() in p.name.lower()]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} plots named like '{name}' "
                           f"(has: {', '.join(p.name for p in plots)})")
    return found[0]
