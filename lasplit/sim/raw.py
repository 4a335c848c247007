"""Reader for ngspice raw files (binary or ascii, real transient data)."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from lasplit.errors import LasplitError


def read(path: str | Path) -> dict[str, np.ndarray]:
    """{vector name (lower case): values}; 'time' is the abscissa of a transient."""
    path = Path(path)
    if not path.is_file():
        raise LasplitError(f"waveform file not found: {path}")
    data = path.read_bytes()
    try:
        return _parse(data)
    except LasplitError:
        raise
    except Exception as exc:  # any parse failure is a corrupt file, said by name
        raise LasplitError(f"corrupt waveform file {path}: {exc}") from None


def _parse(data: bytes) -> dict[str, np.ndarray]:
    pos = 0
    header: dict[str, str] = {}
    names: list[str] = []
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise LasplitError("not an ngspice raw file (no Binary: or Values: section)")
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            nvars = int(header["no. variables"])
            for _ in range(nvars):
                end = data.find(b"\n", pos)
                parts = data[pos:end].decode("latin-1").split()
                pos = end + 1
                names.append(parts[1].lower())
            continue
        if key in ("binary", "values"):
            kind = key
            break
        if key:
            header[key] = value.strip()
    if "flags" in header and "complex" in header["flags"].lower():
        raise LasplitError("complex data: only real (transient) raw files are read")
    nvars = int(header["no. variables"])
    npts = int(header["no. points"])
    if len(names) != nvars or nvars == 0:
        raise LasplitError("variable list does not match 'No. Variables'")
    if kind == "binary":
        need = nvars * npts * 8
        if len(data) - pos < need:
            raise LasplitError(f"truncated: {len(data) - pos} bytes of data, {need} expected")
        arr = np.frombuffer(data, dtype="<f8", count=nvars * npts, offset=pos).reshape(npts, nvars)
    else:
        tokens = data[pos:].decode("latin-1").split()
        vals = []
        i = 0
        for _ in range(npts):
            i += 1  # point index
            for _v in range(nvars):
                vals.append(float(tokens[i]))
                i += 1
        arr = np.array(vals).reshape(npts, nvars)
    if npts < 2 or not np.all(np.isfinite(arr)):
        raise LasplitError("no usable points (fewer than 2, or NaN/inf values)")
    return {name: arr[:, k].copy() for k, name in enumerate(names)}
