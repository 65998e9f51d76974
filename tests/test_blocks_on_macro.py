import os
import re
from pathlib import Path

import pytest

from ostium import merge

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("benches/cmp.sp", "benches/trip.sp", "benches/iref.sp", "benches/pulse.sp")
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
INNER = re.compile(r"\bxdut\.(\w+)", re.I)


def flat_nets(cells, cell, prefix=""):
    """Nets of a cell as its flat extraction names them: a child's inner net n of instance x is x_n."""
    nets = set()
    ports = set(cells[cell][0])
    for words in cells[cell][1]:
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        instance, model, nodes = words[0].lower(), nodes[-1], nodes[:-1]
        nets.update(prefix + node for node in nodes if node != "0" and (prefix == "" or node not in ports))
        if model in cells:
            nets.update(flat_nets(cells, model, f"{prefix}{instance}_"))
    return nets


@pytest.fixture(scope="module")
def cells():
    texts = [path.read_text() for path in sorted((ROOT / "blocks").glob("*.spice"))]
    return merge.subcircuits(texts + [Path(os.environ["PDK_ROOT"], KIT_CELLS).read_text()])


def test_flat_names_follow_the_extraction(cells):
    nets = flat_nets(cells, "channel")
    assert {"sum", "cmp", "out", "xff_net5", "xswitch_pair_shifta", "xiref_n_sink_1"} <= nets
    assert "xff_q" not in nets and "xswitch_pair_sum" not in nets


@pytest.mark.parametrize("deck", DECKS)
def test_deck_instantiates_one_channel(deck, cells):
    lines = [line.split() for line in (ROOT / deck).read_text().lower().splitlines()]
    instances = [words for words in lines if words and words[0] == "xdut"]
    assert len(instances) == 1
    assert instances[0][-1] == "channel" and len(instances[0]) - 2 == len(cells["channel"][0])


@pytest.mark.parametrize("deck", DECKS)
def test_every_inner_net_exists_in_the_channel(deck, cells):
    names = {name.lower() for name in INNER.findall((ROOT / deck).read_text())}
    assert names
    assert names - flat_nets(cells, "channel") == set()


LOOP = ("benches/loop.spice", "benches/loop_latches.spice", "benches/loop_start.spice")
IN_LOOP = re.compile(r"\bxdut\.xchannel\.(\w+)", re.I)


@pytest.mark.parametrize("deck", LOOP)
def test_every_inner_net_of_the_loop_exists_in_the_channel(deck, cells):
    names = {name.lower() for name in IN_LOOP.findall((ROOT / deck).read_text())}
    assert names
    assert names - flat_nets(cells, "channel") == set()


ANALOG = {"benches/ota.sp": r"\bxchannel\.(\w+)", "benches/offset.sp": r"\bxchannel\.(\w+)",
          "benches/noise.sp": r"\bxchannel\.(\w+)",
          "benches/model/capacitances.sp": r"\bxchannel\.(\w+)", "benches/model/passives.sp": r"\b(?:xdut|xover)\.(\w+)"}


@pytest.mark.parametrize("deck", sorted(ANALOG))
def test_every_inner_net_of_the_analog_decks_exists_in_the_channel(deck, cells):
    names = {name.lower() for name in re.findall(ANALOG[deck], (ROOT / deck).read_text(), re.I)}
    assert names
    assert names - flat_nets(cells, "channel") == set()
