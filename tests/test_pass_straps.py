import sys

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT / "layout"))

from straps import cuts_mohm, limit_ma, strap_mohm  # noqa: E402


def test_strap_known_answer():
    # 100 um by 50 um of met4 at 47 milliohm per square is two squares
    assert strap_mohm("met4", 100, 50) == pytest.approx(94.0)
    # 312 met1 columns of 10 by 0.46 um in parallel
    assert strap_mohm("met1", 10, 0.46, 312) == pytest.approx(8.710, abs=1e-3)


def test_cuts_and_limit_known_answer():
    assert cuts_mohm("via2", 100) == pytest.approx(34.1)
    assert limit_ma("met3", 20) == pytest.approx(136.0)
    assert limit_ma("via1", 10) == pytest.approx(2.9)


@pytest.mark.parametrize("layer, length, width, count", [
    ("metal9", 10, 1, 1),
    ("li", 10, 1, 1),
    ("met2", -10, 1, 1),
    ("met2", 10, 0, 1),
    ("met2", "10", 1, 1),
    ("met2", float("nan"), 1, 1),
    ("met2", 10, 1, 0),
    ("met2", 10, 1, 2.5),
])
def test_garbled_strap_fails(layer, length, width, count):
    with pytest.raises(ValueError):
        strap_mohm(layer, length, width, count)


@pytest.mark.parametrize("layer, count", [("via9", 10), ("via1", 0), ("via1", -3), ("via1", True)])
def test_garbled_cuts_fail(layer, count):
    with pytest.raises(ValueError):
        cuts_mohm(layer, count)
