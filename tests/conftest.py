"""Shared test plumbing: where the repo is, and how to run lasplit."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent


def run_lasplit(*args, env=None, cwd=None):
    """Run the command as a user would: a child process, stdout and stderr kept apart."""
    full_env = {**os.environ, **(env or {})}
    return subprocess.run([sys.executable, "-m", "lasplit", *map(str, args)], cwd=cwd or REPO,
                          env=full_env, text=True, capture_output=True)


@pytest.fixture(scope="session")
def cell_build(tmp_path_factory) -> Path:
    """scrl_inv_1 built once per worker (GDS, CDL, LEF) into a session folder."""
    from lasplit.signoff import extract
    path = tmp_path_factory.mktemp("cell_build")
    extract.cell_gds("scrl_inv_1", path)
    return path
