"""The project's figures are the spec's: the embedded copy equals ../shared/spec."""
import tomllib

from lasplit.spec import SPEC_PATH, corner, corner_names, parse_ramps, spec

import pytest
from lasplit.errors import LasplitError

pytestmark = pytest.mark.xdist_group("layout")   # one xdist worker, its session fixtures


def test_embedded_spec_equals_shared(shared_spec_path):
    with open(shared_spec_path, "rb") as f:
        shared = tomllib.load(f)
    assert spec() == shared, f"{SPEC_PATH} differs from {shared_spec_path}"


def test_corners_from_spec():
    assert corner_names() == ["tt", "ss", "ff"]
    assert corner("ss")["vdd_v"] == 1.60 and corner("ss")["rc"] == "max"


@pytest.mark.parametrize("text,expect", [("2n,20n,200n", [2, 20, 200]), ("0.5n", [0.5]),
                                          ("1u", [1000]), ("20", [20]), ("500p", [0.5])])
def test_ramp_lists(text, expect):
    assert parse_ramps(text) == pytest.approx(expect)


@pytest.mark.parametrize("text", ["", "2n,,20n", "abc", "2x", "-2n", "0n", "nan", "inf", "2n;20n"])
def test_malformed_ramp_lists(text):
    with pytest.raises(LasplitError, match="malformed ramp list"):
        parse_ramps(text)
