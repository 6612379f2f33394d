import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from moonlit import devices, tech
from moonlit.primitives import mim_array as mim_module
from moonlit.primitives import mos
from moonlit.primitives.mim_array import mim_array

# Rules of tech.RULES that the kit's KLayout deck does not name in any output
ABSENT_FROM_DECK = {"psd.1", "psd.2", "psd.5a", "psd.5b", "nsd.5a", "nsd.5b", "licon.1b", "licon.1c",
                    "licon.5a", "licon.5c", "via.5a", "m3.3d", "via3.1", "m4.4a", "m4.5a", "urpm.1a",
                    "urpm.2"}


def kit_file(*parts):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    path = Path(pdk_root, tech.KIT, "libs.tech", *parts)
    assert path.is_file(), f"no {path}"
    return path.read_text()


def deck_values(text):
    """Rule name -> the values in um that the KLayout deck's messages give under it."""
    values = {}
    for match in re.finditer(r'output\("([\w.]+)",\s*"([^"]*)"\)', text):
        number = re.search(r":\s*([\d.]+)\s*um\S*\s*$", match.group(2))
        if number:
            values.setdefault(match.group(1), set()).add(float(number.group(1)))
    return values


def test_every_rule_is_the_kits():
    values = deck_values(kit_file("klayout", "drc", "sky130A.lydrc"))
    assert values, "the kit's KLayout deck names no rule"
    wrong = {name: (value, sorted(values[name])) for name, value in tech.RULES.items()
             if name in values and value not in values[name]}
    assert not wrong, f"rule values that differ from the kit's deck: {wrong}"
    absent = {name for name in tech.RULES if name not in values}
    assert absent == ABSENT_FROM_DECK


def test_deck_reader_finds_a_changed_value():
    text = 'x.output("capm.11", "capm.11 : min. capm spacing to m2 not overlapping capm : 0.5um")'
    assert deck_values(text) == {"capm.11": {0.5}}
    assert 1.34 not in deck_values(text)["capm.11"]


def test_magic_spacings_are_magics():
    text = kit_file("magic", "sky130A.tech")
    metal3 = re.search(r"spacing \*metal3 \*mimcap (\d+) ", text)
    assert metal3, "no metal3 to mimcap spacing in Magic's tech file"
    assert tech.MIM_METAL3_SPACE == int(metal3.group(1)) / 1000
    slots = re.findall(r"slots 80 190 (\d+) 80 2000 350", text)
    assert slots, "no poly resistor slots in Magic's tech file"
    assert tech.RES_SLOT_SPACE == int(slots[0]) / 1000
    assert tech.RES_SLOT_SPACE >= tech.rule("licon.2b")


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def written(cell, tmp_path):
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_contacts_stand_licon_11_from_the_gate(kind, tmp_path):
    layout = written(getattr(mos, kind)(w=2, l=0.5, fingers=4), tmp_path)
    diff = region(layout, "diff")
    gates = region(layout, "poly") & diff
    contacts = region(layout, "licon") & diff
    pairs = contacts.separation_check(gates, tech.nm(0.2))
    distances = {pair.distance() for pair in pairs.each()}
    assert distances == {tech.nm(tech.rule("licon.11"))}


def test_res_slots_stand_at_magics_spacing():
    offsets = devices.res_slots(5.73)
    spaces = {round(second - first - tech.rule("licon.1b"), 6) for first, second in zip(offsets, offsets[1:])}
    assert spaces == {tech.RES_SLOT_SPACE}


def test_mim_gaps_are_the_rules_and_their_margin(tmp_path):
    """Beside the dummy row below the core, the bottom legs in the channels stand Magic's
    metal3 spacing and half the margin from its capm, and the bottom jogs above the row
    the spacing and the whole margin; no metal3 of another net comes nearer to any capm."""
    layout = written(mim_array(w=8, l=8, counts=[4, 4], bottom="each"), tmp_path)
    capms = list(region(layout, "capm").each())
    metal3 = region(layout, "met3")
    space = tech.nm(tech.MIM_METAL3_SPACE)
    margin = tech.nm(mim_module.GAP_MARGIN)
    lowest = min(capm.bbox().bottom for capm in capms)
    beside, above, nearest = [], [], []
    for capm in capms:
        single = db.Region(capm)
        pairs = list(single.separation_check(metal3.not_interacting(single), tech.nm(2.0), False,
                                             db.Metrics.Projection).each())
        nearest += [pair.distance() for pair in pairs]
        if capm.bbox().bottom != lowest:
            continue
        for pair in pairs:
            other = pair.second
            if other.dx() == 0:
                beside.append(pair.distance())
            elif other.y1 >= capm.bbox().top:
                above.append(pair.distance())
    assert min(nearest) == space
    assert beside and min(beside) == space + margin // 2, "a channel other than its leg and margin need"
    assert above and min(above) == space + margin, "a row gap other than its jog and margin need"
