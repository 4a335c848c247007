"""The embedded spec as the code reads it. That it equals ../shared/spec/lasplit.toml is
checked by .ci/run (stage spec), so the tests pass in a clone with no ../shared beside it."""
from lasplit.spec import corner, corner_names, parse_ramps

import pytest
from lasplit.errors import LasplitError

pytestmark = pytest.mark.xdist_group("layout")   # one xdist worker, its session fixtures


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
