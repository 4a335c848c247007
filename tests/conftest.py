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
    """Every registered cell built once per worker (GDS, CDL, LEF) into one session folder:
    build_dir/CELL/CELL.gds for each cell of lasplit.cells.names()."""
    from lasplit.cells import names
    from lasplit.signoff import extract
    path = tmp_path_factory.mktemp("cell_build")
    for cell in names():
        extract.cell_gds(cell, path)
    return path


@pytest.fixture(scope="session")
def run_cache(tmp_path_factory) -> Path:
    """This pytest run's folder of shared tool runs (tests/runcache.py), one for every worker."""
    import runcache
    return runcache.folder(tmp_path_factory)


# The layout side's gates in the order they should fail: the quick checks (the stick rows
# against the schematic, the template, determinism, LEF, XOR), then DRC, then LVS; every
# other module after them, in its own order (simulation last).
FIRST = ("test_cells", "test_stick", "test_layout", "test_lef", "test_xor", "test_access",
         "test_drc", "test_lvs")


def pytest_collection_modifyitems(config, items):
    rank = {m: i for i, m in enumerate(FIRST)}
    items.sort(key=lambda item: rank.get(item.module.__name__ if item.module else "", len(FIRST)))
