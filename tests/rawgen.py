"""Writes ngspice-format raw files for the tests (binary and ASCII), so the reader is tested on
files whose contents are known exactly."""
import numpy as np


def raw_bytes(names, data, plotname="Transient Analysis", binary=True, complex_=False, points=None):
    data = np.asarray(data)
    n = data.shape[0] if points is None else points
    kinds = ["time"] + ["voltage"] * (len(names) - 1)
    head = [
        "Title: test",
        "Date: Mon Dec 21 00:00:00  2026",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_ else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {n}",
        "Variables:",
    ] + [f"\t{i}\t{name}\t{kind}" for i, (name, kind) in enumerate(zip(names, kinds))]
    if binary:
        head.append("Binary:")
        if complex_:
            body = np.stack([data.real, data.imag], axis=-1).reshape(data.shape[0], -1)
        else:
            body = data
        return ("\n".join(head) + "\n").encode() + np.ascontiguousarray(body, dtype="<f8").tobytes()
    head.append("Values:")
    lines = []
    for i, row in enumerate(data):
        for j, x in enumerate(row):
            val = f"{x.real!r},{x.imag!r}" if complex_ else repr(float(x))
            lines.append(f"{i}\t{val}" if j == 0 else f"\t{val}")
    return ("\n".join(head + lines) + "\n").encode()
