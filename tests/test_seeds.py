import math

import numpy as np
import pytest

from quadrant.seeds import MismatchError, draw, personalize, sigma, subcircuits

LIBRARY = """
* a two-level library
.subckt inner a b vss
N1 a b vss vss nmos_lvt nfin=4 asej={ 4 * 8.1e-16 }
+ adej={ 4 * 8.1e-16 }
R1 a b {1k*rscale}
.ends
.subckt outer in out vdd vss
xone in mid vss inner
xtwo mid out vss inner
N1 out in vdd vdd pmos_rvt nfin=1
N2 out in vss vss nmos_rvt nfin=16
C1 mid vss {cwire}
.ends
.subckt inner a b vss
N9 a b vss vss nmos_lvt nfin=99
.ends
"""

DECK = """* bench title
.include header.spice
vsup vdd 0 0.7
xa in out1 vdd 0 outer
xb in out2 vdd 0 outer
.control
run
.endc
.end
"""


def test_personalize_gives_every_device_its_own_draw():
    deck, cells, devices = personalize(DECK, LIBRARY, 1)
    assert len(devices) == 2 * (2 + 2)
    paths = [device.path for device in devices]
    assert len(set(paths)) == len(paths)
    assert set(paths) == {f"{top}.{rest}" for top in ("xa", "xb")
                          for rest in ("xone.n1", "xtwo.n1", "n1", "n2")}
    assert len({device.delvtrand for device in devices}) == len(devices)
    # every device line of the copies carries its draw, and every copy is used once
    lines = [line for line in cells.split("\n") if line[:1].lower() == "n"]
    assert len(lines) == len(devices) and all("delvtrand=" in line for line in lines)
    assert cells.count(".subckt inner__") == 4 and cells.count(".subckt outer__") == 2
    assert "xa in out1 vdd 0 outer__xa" in deck and "xb in out2 vdd 0 outer__xb" in deck


def test_personalize_keeps_title_control_and_parameters():
    deck, cells, devices = personalize(DECK, LIBRARY, 1)
    assert deck.startswith("* bench title\n.include header.spice\n")
    assert ".control\nrun\n.endc" in deck
    # the first definition of inner wins, and a continuation line stays with its device
    inner = [device for device in devices if device.path == "xa.xone.n1"][0]
    assert inner.model == "nmos_lvt" and inner.nfin == 4
    line = [line for line in cells.split("\n") if line.startswith("N1 a b vss vss nmos_lvt")][0]
    assert "adej={ 4 * 8.1e-16 }" in line and line.endswith(f"delvtrand={inner.delvtrand:.6e}")
    assert "R1 a b {1k*rscale}" in cells
    models = {device.path.split(".", 1)[1]: (device.model, device.nfin) for device in devices}
    assert models["n1"] == ("pmos_rvt", 1) and models["n2"] == ("nmos_rvt", 16)


def test_same_seed_same_draw_and_other_seed_another():
    _, _, first = personalize(DECK, LIBRARY, 3)
    _, _, again = personalize(DECK, LIBRARY, 3)
    _, _, other = personalize(DECK, LIBRARY, 4)
    assert [device.delvtrand for device in first] == [device.delvtrand for device in again]
    assert all(a.delvtrand != b.delvtrand for a, b in zip(first, other))


def test_alias_gives_two_copies_one_draw():
    _, _, devices = personalize(DECK, LIBRARY, 2, alias={"xb": "xa"})
    by_path = {device.path: device.delvtrand for device in devices}
    assert by_path["xa.xone.n1"] == by_path["xb.xone.n1"]
    assert by_path["xa.n2"] == by_path["xb.n2"] and by_path["xa.n1"] != by_path["xa.n2"]


def test_draw_does_not_depend_on_the_rest_of_the_netlist():
    _, _, devices = personalize(DECK, LIBRARY, 5)
    alone = [device for device in devices if device.path == "xb.xtwo.n1"][0]
    assert alone.delvtrand == draw(5, "xb.xtwo.n1", 4)


def test_sigma_scales_with_the_inverse_root_of_the_fins():
    assert sigma(1) == pytest.approx(20e-3)
    assert sigma(4) == pytest.approx(10e-3)
    assert sigma(184) == pytest.approx(20e-3 / math.sqrt(184))
    # the deviates behind the draws are standard normal
    ones = np.array([draw(7, f"x{k}.n1", 1) for k in range(4000)])
    fours = np.array([draw(7, f"x{k}.n1", 4) for k in range(4000)])
    assert np.std(ones) == pytest.approx(20e-3, rel=0.05) and abs(np.mean(ones)) < 1.5e-3
    assert np.allclose(fours, ones / 2)


@pytest.mark.parametrize("library, message", [
    (".subckt outer in out vdd vss\nN1 out in vdd vdd pmos_rvt\n.ends\n", "nfin"),
    (".subckt outer in out vdd vss\nN1 out in vdd vdd pmos_rvt nfin=2.5\n.ends\n", "whole"),
    (".subckt outer in out vdd vss\nN1 out in vdd vdd pmos_rvt nfin=2 delvtrand=0.01\n.ends\n", "already"),
    (".subckt outer in out vdd vss\nxone in out vss missing\n.ends\n", "unknown"),
    (".subckt outer in out vdd vss\nN1 out in vdd vdd pmos_rvt nfin=2\n", "no .ends"),
])
def test_garbled_netlists_fail(library, message):
    with pytest.raises(MismatchError, match=message):
        personalize(DECK, library, 1)


def test_a_deck_without_devices_fails():
    with pytest.raises(MismatchError):
        personalize("* title\nr1 a 0 1k\n.end\n", LIBRARY, 1)


def test_subcircuits_first_definition_wins():
    found = subcircuits(LIBRARY)
    assert set(found) == {"inner", "outer"} and "nfin=4" in found["inner"].lines[0]
