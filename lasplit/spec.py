"""The fixed figures (an embedded copy of ../shared/spec/lasplit.toml).

This is the only place the project reads its thresholds, corners, ramps, levels,
tolerances and SDC values from. tests/test_spec.py holds the copy equal to the
shared spec, so a change there is a decision, never a fix for a failing check.
"""
from __future__ import annotations

import functools
import tomllib
from pathlib import Path

from lasplit.errors import LasplitError

SPEC_PATH = Path(__file__).with_name("data") / "lasplit.toml"


@functools.cache
def spec() -> dict:
    with open(SPEC_PATH, "rb") as f:
        return tomllib.load(f)


def corner(name: str) -> dict:
    """The corner table (process, temp_c, vdd_v, rc, kit_liberty) with its name added."""
    corners = spec()["corners"]
    if name not in corners:
        raise LasplitError(f"unknown corner '{name}': known corners are {', '.join(corners)}")
    return {"name": name, **corners[name]}


def corner_names() -> list[str]:
    return list(spec()["corners"])


def vdd(corner_name: str) -> float:
    return corner(corner_name)["vdd_v"]


def parse_ramps(text: str) -> list[float]:
    """'2n,20n,200n' or '2,20' (ns) -> [2.0, 20.0, 200.0] in ns. Refuses anything else."""
    scale = {"": 1.0, "n": 1.0, "ns": 1.0, "u": 1e3, "us": 1e3, "p": 1e-3, "ps": 1e-3}
    out: list[float] = []
    items = [t.strip() for t in str(text).split(",")]
    if not items or any(not t for t in items):
        raise LasplitError(f"malformed ramp list '{text}': give ramp times like 2n,20n,200n")
    for item in items:
        num = item.rstrip("nuspNUSP")
        unit = item[len(num):].lower()
        try:
            value = float(num) * scale[unit]
        except (ValueError, KeyError):
            raise LasplitError(f"malformed ramp list '{text}': '{item}' is not a time like 20n") from None
        if not value > 0 or value != value or value == float("inf"):
            raise LasplitError(f"malformed ramp list '{text}': '{item}' must be a positive time like 20n")
        out.append(value)
    return out
