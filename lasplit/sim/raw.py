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
        while (pos := _skip_space(data, pos)) < len(data):
            plot, pos = _parse(data, pos)
            plots.append(plot)
    except Exception as exc:  # any parse failure is a corrupt file, said by name
        raise LasplitError(f"corrupt waveform file {path}: {exc}") from None
    if not plots:
        raise LasplitError(f"corrupt waveform file {path}: no plot in it")
    return plots


def _skip_space(data: bytes, pos: int) -> int:
    while pos < len(data) and data[pos] in b" \t\r\n":
        pos += 1
    return pos


def _line(data: bytes, pos: int, what: str) -> tuple[str, int]:
    """The line at pos (without its newline) and the position after it; a line that
    does not end in a newline is a cut file."""
    end = data.find(b"\n", pos)
    if end < 0:
        raise LasplitError(f"truncated in the {what}")
    return data[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _parse(data: bytes, pos: int) -> tuple[dict[str, np.ndarray], int]:
    header: dict[str, str] = {}
    names: list[str] = []
    while True:
        line, pos = _line(data, pos, "header (no Binary: or Values: section)")
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            nvars = int(header["no. variables"])
            for k in range(nvars):
                line, pos = _line(data, pos, "variable list")
                parts = line.split()
                if len(parts) < 2 or parts[0] != str(k):
                    raise LasplitError(f"variable {k} of {nvars} is malformed: {line!r}")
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
        # ngspice writes each point as its index, then one value a line, then a blank line
        need = npts * (nvars + 1)
        toks: list[str] = []
        while len(toks) < need:
            if _skip_space(data, pos) >= len(data):
                raise LasplitError(f"truncated: {len(toks)} ascii numbers, {need} expected")
            line, pos = _line(data, pos, "ascii values")   # a cut number would still parse
            toks += line.split()
        if len(toks) != need:
            raise LasplitError(f"ascii values: {len(toks)} numbers where {need} were expected")
        table = np.array([float(x) for x in toks]).reshape(npts, nvars + 1)
        if not np.array_equal(table[:, 0], np.arange(npts)):
            raise LasplitError("ascii values: point indices out of order")
        arr = table[:, 1:]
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
