"""Small shared helpers: whole-or-nothing writes and tool runs that keep their logs."""
from __future__ import annotations

import os
import subprocess
import tempfile
from pathlib import Path

from lasplit.errors import LasplitError
from lasplit.tech import tool


def write_atomic(path: str | Path, data: str | bytes) -> Path:
    """Write a view whole or not at all: a temp file beside it, then a rename."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    mode = "wb" if isinstance(data, bytes) else "w"
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(fd, mode) as f:
            f.write(data)
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(tmp, 0o666 & ~umask)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path


def run_tool(args: list[str], cwd: str | Path, log: str | Path | None = None,
             stdin: str | None = None, env: dict | None = None) -> subprocess.CompletedProcess:
    """Run a tool with one thread; .stdout holds stdout and stderr (also written to log).

    The exit code is not trusted (most sign-off tools exit 0 on failure): callers
    parse the output. A tool that cannot be started is a LasplitError.
    """
    exe = tool(args[0])
    full_env = {**os.environ, "OMP_NUM_THREADS": "1", **(env or {})}
    proc = subprocess.run([exe, *args[1:]], cwd=cwd, input=stdin, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, env=full_env)
    if log:
        Path(log).write_text(proc.stdout)
    return proc
