from pathlib import Path

import pytest

from howl import junction
from howl.junction import JunctionError

ROOT = Path(__file__).resolve().parent.parent


def test_per_fin_figures():
    assert junction.FIN_AREA == pytest.approx(175.5e-18, rel=1e-9)
    assert junction.FIN_PERIMETER == pytest.approx(67e-9, rel=1e-9)
    text = junction.stamp("N1 d g s b nmos_lvt l=20n nfin=4")
    assert junction.missing(text) == []
    values = dict(word.split("=") for word in text.split()[6:])
    assert eval(values["asej"].strip("{}")) == pytest.approx(4 * 175.5e-18)
    assert eval(values["pdej"].strip("{}")) == pytest.approx(4 * 67e-9)


def test_stamp_keeps_comment_and_complete_lines():
    text = "N1 d g s b pmos_lvt l=40n nfin=800 $ main\nR1 a b 1k\n"
    stamped = junction.stamp(text)
    assert stamped.splitlines()[0].endswith("$ main")
    assert "asej={800*" in stamped
    assert junction.stamp(stamped) == stamped
    assert stamped.splitlines()[1] == "R1 a b 1k"


def test_continuation_line():
    stamped = junction.stamp("N1 d g s b nmos_lvt l=20n\n+ nfin=12\nC1 a 0 1f")
    assert stamped.splitlines()[1].startswith("+ nfin=12 asej={12*")
    assert junction.missing(stamped) == []


def test_wrong_geometry_is_found():
    stamped = junction.stamp("N1 d g s b nmos_lvt l=20n nfin=4")
    assert junction.missing(stamped.replace("nfin=4", "nfin=8")) == ["N1"]
    assert junction.missing("N2 d g s b nmos_lvt l=20n nfin=4") == ["N2"]


def test_half_a_geometry_or_no_fins_is_refused():
    with pytest.raises(JunctionError):
        junction.stamp("N1 d g s b nmos_lvt l=20n nfin=4 asej=1e-16")
    with pytest.raises(JunctionError):
        junction.stamp("N1 d g s b nmos_lvt l=20n")
    with pytest.raises(JunctionError):
        junction.geometry(2.5)


def test_every_device_of_the_blocks_carries_its_geometry():
    for path in sorted((ROOT / "spice").glob("*.sp")):
        assert junction.missing(path.read_text()) == [], path.name
