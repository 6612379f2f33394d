"""Transmission gate: an nfet and a pfet in parallel, with its control inverter where asked.

The nfets sit in one closed p-tap ring on the left and the pfets in one n-well
ring on the right. The gate's own devices face each other with their sources
(in) on one met2 track and their drains (out) on another. The inverter's devices
stand above them with the gate bar below the diffusion, so both inverter gate
pads and both inverter drains line up for straight met2 tracks (en, en_b).
"""

from moonlit import devices, draw, rings, tech
from moonlit.cell import Cell

RING_CLEARANCE = 0.6
WELL_GAP = 1.0
ROW_GAP = 0.8
TRACK = 0.32
INVERTER_DEFAULTS = {"inverter_wn": 0.42, "inverter_wp": 0.84, "inverter_l": 0.15}


def tgate(wn=0.84, wp=0.84, l=0.15, fingers_n=1, fingers_p=1, inverter=False,
          inverter_wn=None, inverter_wp=None, inverter_l=None, name=None, kit=tech.KIT):
    tech.check_kit(kit)
    wn, l, fingers_n = devices.check_mos_size("nfet", wn, l, fingers_n, names=("wn", "l", "fingers_n"))
    wp, l, fingers_p = devices.check_mos_size("pfet", wp, l, fingers_p, names=("wp", "l", "fingers_p"))
    if not isinstance(inverter, bool):
        raise ValueError(f"inverter must be True or False, not {inverter!r}")
    given = {"inverter_wn": inverter_wn, "inverter_wp": inverter_wp, "inverter_l": inverter_l}
    if not inverter:
        for argument, value in given.items():
            if value is not None:
                raise ValueError(f"{argument} is given, but the gate has no inverter (inverter=False)")
    else:
        inverter_wn, inverter_wp, inverter_l = (INVERTER_DEFAULTS[argument] if value is None else value
                                                for argument, value in given.items())
        inverter_wn, inverter_l, _ = devices.check_mos_size("nfet", inverter_wn, inverter_l, 1,
                                                            names=("inverter_wn", "inverter_l", "fingers"))
        inverter_wp, inverter_l, _ = devices.check_mos_size("pfet", inverter_wp, inverter_l, 1,
                                                            names=("inverter_wp", "inverter_l", "fingers"))
    if name is None:
        name = default_name(wn, wp, l, fingers_n, fingers_p, inverter, inverter_wn, inverter_wp, inverter_l)
    pins = ["in", "out", "en"] + ([] if inverter else ["en_b"]) + ["VDD", "VSS"]

    # the pfet side is sized on a scratch cell first, so that its ring clears the p-tap ring
    scratch = Cell(name)
    _draw_side(scratch, "pfet", 0.0, wn, wp, l, fingers_n, fingers_p, inverter, inverter_wn, inverter_wp, inverter_l)
    scratch_extent = scratch.bbox_um()

    cell = Cell(name, pins=pins)
    left = _draw_side(cell, "nfet", 0.0, wn, wp, l, fingers_n, fingers_p, inverter, inverter_wn, inverter_wp, inverter_l)
    left_box = rings.around(cell, RING_CLEARANCE)
    left_ring = rings.ptap_ring(cell, *left_box, port="VSS")

    nwell_left = left_ring.outer[2] + WELL_GAP
    ring_left = nwell_left + tech.rule("difftap.10") + rings.TAP_WIDTH
    offset = draw.snap(ring_left + RING_CLEARANCE - scratch_extent[0]) + tech.GRID
    right = _draw_side(cell, "pfet", offset, wn, wp, l, fingers_n, fingers_p, inverter, inverter_wn, inverter_wp, inverter_l)
    inner = (draw.snap(offset + scratch_extent[0] - RING_CLEARANCE) - tech.GRID,
             draw.snap(scratch_extent[1] - RING_CLEARANCE) - tech.GRID,
             draw.snap(offset + scratch_extent[2] + RING_CLEARANCE) + tech.GRID,
             draw.snap(scratch_extent[3] + RING_CLEARANCE) + tech.GRID)
    right_ring = rings.nwell_ring(cell, *inner, port="VDD")

    # in: the two source straps, at one height
    _track(cell, left["gate"].source, right["gate"].source, "in")
    # out: the two drain straps, with a jog on the pfet side where their heights differ
    _track(cell, left["gate"].drain, right["gate"].drain, "out")

    if inverter:
        # en: the two inverter gate pads; en_b: the two inverter drains
        _track(cell, left["inverter"].gate, right["inverter"].gate, None)
        _track(cell, left["inverter"].drain, right["inverter"].drain, None)
        _inside(cell, left["gate"].gate, left["inverter"].gate)
        _inside(cell, right["gate"].gate, right["inverter"].drain)
        for device, ring in ((left["inverter"], left_ring), (right["inverter"], right_ring)):
            source = device.source
            draw.rect(cell, "met1", source[0], source[1], source[0] + devices.METAL_SD, ring.centre[3])
        cell.add_port("en", "met1", draw.box(*left["gate"].gate))
    else:
        cell.add_port("en", "met1", draw.box(*left["gate"].gate))
        cell.add_port("en_b", "met1", draw.box(*right["gate"].gate))
    return cell


def default_name(wn, wp, l, fingers_n, fingers_p, inverter, inverter_wn, inverter_wp, inverter_l):
    name = f"tgate_n{wn:g}x{fingers_n}_p{wp:g}x{fingers_p}_l{l:g}"
    if inverter:
        name += f"_inv_n{inverter_wn:g}_p{inverter_wp:g}_l{inverter_l:g}"
    return name.replace(".", "p")


def _draw_side(cell, kind, x, wn, wp, l, fingers_n, fingers_p, inverter, inverter_wn, inverter_wp, inverter_l):
    """The gate's device of `kind` and, above it, the inverter's, with their nets."""
    body = "VSS" if kind == "nfet" else "VDD"
    width, fingers, control = (wn, fingers_n, "en") if kind == "nfet" else (wp, fingers_p, "en_b")
    prefix = "MN" if kind == "nfet" else "MP"
    side = {"gate": devices.mos(cell, kind, x, 0.0, width, l, fingers, "top",
                                nets=("out", control, "in", body), prefix=prefix)}
    if inverter:
        row = draw.snap(max(_top(wn), _top(wp)) + ROW_GAP + _below_bottom_gate())
        inverter_width = inverter_wn if kind == "nfet" else inverter_wp
        side["inverter"] = devices.mos(cell, kind, x, row, inverter_width, inverter_l, 1, "bottom",
                                       nets=("en_b", "en", body, body), prefix=prefix + "I")
    return side


def _top(width):
    """Top of a gate-on-top device's drain strap above its diffusion's bottom."""
    return width + devices.GATE_GAP + devices.BAR_HEIGHT + tech.rule("m1.5") + devices.STRAP_GAP + devices.STRAP


def _below_bottom_gate():
    """How far a gate-on-bottom device's drain strap reaches below its diffusion."""
    return devices.GATE_GAP + devices.BAR_HEIGHT + tech.rule("m1.5") + devices.STRAP_GAP + devices.STRAP


def _centre(box):
    return (draw.snap((box[0] + box[2]) / 2), draw.snap((box[1] + box[3]) / 2))


def _track(cell, here, there, port):
    """A met2 track from a via on `here` to a via on `there`, with a vertical jog at `there`."""
    x0, y0 = _centre(here)
    x1, y1 = _centre(there)
    x0 = draw.snap(here[2] - TRACK / 2 - 0.05)
    x1 = draw.snap(there[0] + TRACK / 2 + 0.05)
    draw.via(cell, x0, y0)
    draw.via(cell, x1, y1)
    half = TRACK / 2
    track = draw.rect(cell, "met2", x0 - half, y0 - half, x1 + half, y0 + half)
    if abs(y1 - y0) > 1e-9:
        draw.rect(cell, "met2", x1 - half, min(y0, y1) - half, x1 + half, max(y0, y1) + half)
    if port:
        cell.add_port(port, "met2", track)


def _inside(cell, pad, target):
    """A met1 path from a gate pad straight up, then across to `target`, inside one ring."""
    x = draw.snap((pad[0] + pad[2]) / 2)
    y = draw.snap((target[1] + target[3]) / 2)
    half = devices.METAL_SD / 2
    draw.rect(cell, "met1", x - half, pad[1], x + half, y + half)
    draw.rect(cell, "met1", x - half, y - half, max(target[0] + half, x + half), y + half)
