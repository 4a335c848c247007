"""Reader for ngspice raw files (binary or ascii, real transient data)."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from lasplit.errors import LasplitError


def read(path: str | Path) -> dict[str, np.ndarray]:
    """The first plot: {vector name (lower case): values}; 'time' is the abscissa."""
    return read_plots(path)[0]


def read_plots(path: str | Path) -> list[dict[str, np.ndarray]]:
    """Every plot of the file, in order (one per `tran` written to it)."""
    path = Path(path)
    if not path.is_file():
        raise LasplitError(f"waveform file not found: {path}")
    data = path.read_bytes()
    plots = []
    pos = 0
    try:
        while pos < len(data) and data[pos:].strip():
            plot, pos = _parse(data, pos)
            plots.append(plot)
    except LasplitError as exc:
        raise LasplitError(f"corrupt waveform file {path}: {exc}") from None
    except Exception as exc:  # any parse failure is a corrupt file, said by name
        raise LasplitError(f"corrupt waveform file {path}: {exc}") from None
    if not plots:
        raise LasplitError(f"corrupt waveform file {path}: no plot in it")
    return plots


def _parse(data: bytes, pos: int) -> tuple[dict[str, np.ndarray], int]:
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
        pos += need
    else:
        vals = []
        for _ in range(npts * nvars):
            end = data.find(b"\n", pos)
            end = len(data) if end < 0 else end
            toks = data[pos:end].split()
            pos = end + 1
            if not toks:
                raise LasplitError("truncated ascii values")
            vals.append(float(toks[-1]))
        arr = np.array(vals).reshape(npts, nvars)
    if npts < 2 or not np.all(np.isfinite(arr)):
        raise LasplitError("no usable points (fewer than 2, or NaN/inf values)")
    return {name: arr[:, k].copy() for k, name in enumerate(names)}, pos


def write(path: str | Path, plots: list[dict[str, np.ndarray]], title: str = "lasplit") -> Path:
    """Write plots (first vector 'time') as an ngspice binary raw file (for test cases)."""
    from lasplit.util import write_atomic
    out = bytearray()
    for plot in plots:
        names = list(plot)
        npts = len(plot[names[0]])
        head = [f"Title: {title}", "Date: -", "Plotname: Transient Analysis", "Flags: real",
                f"No. Variables: {len(names)}", f"No. Points: {npts}", "Variables:"]
        for k, n in enumerate(names):
            kind = "time" if n == "time" else ("current" if n.startswith("i(") else "voltage")
            head.append(f"\t{k}\t{n}\t{kind}")
        head.append("Binary:")
        out += ("\n".join(head) + "\n").encode()
        out += np.column_stack([np.asarray(plot[n], dtype="<f8") for n in names]).tobytes()
    return write_atomic(path, bytes(out))
