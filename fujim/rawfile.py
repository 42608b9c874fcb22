"""Reads an ngspice raw file (binary or ASCII, real data) into a dict of numpy arrays."""
import numpy as np


class RawError(ValueError):
    """The file is not a readable ngspice raw file."""


def read_raw(path):
    with open(path, "rb") as fh:
        data = fh.read()
    header = {}
    names = []
    pos = 0
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawError("%s: header ends before the data" % path)
        line = data[pos:end].decode("ascii", "replace").rstrip("\r")
        pos = end + 1
        key, sep, val = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            try:
                nvar = int(header["no. variables"])
            except (KeyError, ValueError):
                raise RawError("%s: no variable count before the variable list" % path) from None
            for _ in range(nvar):
                end = data.find(b"\n", pos)
                if end < 0:
                    raise RawError("%s: variable list cut short" % path)
                fields = data[pos:end].decode("ascii", "replace").split()
                pos = end + 1
                if len(fields) < 3:
                    raise RawError("%s: garbled variable line %r" % (path, fields))
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            kind = key
            break
        if sep:
            header[key] = val.strip()
    if "complex" in header.get("flags", "").lower():
        raise RawError("%s: complex data is not read here" % path)
    try:
        npts = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError("%s: no point count" % path) from None
    nvar = len(names)
    if nvar == 0 or npts <= 0:
        raise RawError("%s: no data" % path)
    if kind == "binary":
        need = 8 * nvar * npts
        if len(data) - pos < need:
            raise RawError("%s: truncated: %d of %d data bytes" % (path, len(data) - pos, need))
        arr = np.frombuffer(data, dtype="<f8", count=nvar * npts, offset=pos).reshape(npts, nvar)
    else:
        tokens = data[pos:].decode("ascii", "replace").split()
        vals = []
        i = 0
        try:
            for _ in range(npts):
                i += 1                              # point index
                for _ in range(nvar):
                    vals.append(float(tokens[i]))
                    i += 1
        except (IndexError, ValueError):
            raise RawError("%s: ASCII data truncated or garbled" % path) from None
        arr = np.array(vals).reshape(npts, nvar)
    if not np.all(np.isfinite(arr)):
        raise RawError("%s: non-finite values in the data" % path)
    return {name: arr[:, k].copy() for k, name in enumerate(names)}


def write_raw(path, vectors, title="fujim"):
    """Writes real vectors (time first) as a binary raw file; used by the tests."""
    names = list(vectors)
    npts = len(vectors[names[0]])
    lines = ["Title: %s" % title, "Date: -", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: %d" % len(names), "No. Points: %d" % npts, "Variables:"]
    for k, n in enumerate(names):
        lines.append("\t%d\t%s\t%s" % (k, n, "time" if k == 0 else "voltage"))
    lines.append("Binary:")
    body = np.column_stack([np.asarray(vectors[n], dtype="<f8") for n in names]).tobytes()
    with open(path, "wb") as fh:
        fh.write(("\n".join(lines) + "\n").encode("ascii"))
        fh.write(body)
