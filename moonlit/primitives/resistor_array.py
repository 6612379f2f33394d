"""A row of identical res_xhigh_po units with dummy units at both ends, in a closed p-tap ring.

Units stand side by side at one pitch with their bodies vertical. In a "string"
the units are joined head to head on met1 in a serpentine, and every junction
carries a port t0 ... tN. In "independent" each unit keeps its own ports aK
(bottom) and bK (top). Dummies have the geometry of a unit and both heads on VSS
through met1 straps to the ring.
"""

from moonlit import devices, draw, rings, tech
from moonlit.cell import Cell

CONNECTIONS = ("string", "independent")
UNIT_SPACE = 0.5
RING_CLEARANCE = 1.0


def _check(units, width, length, dummies, connection, kit):
    tech.check_kit(kit)
    units = tech.count("units", units, 1, tech.MAX_RES_UNITS)
    dummies = tech.count("dummies", dummies, 0, tech.MAX_DUMMIES)
    if not isinstance(connection, str) or connection not in CONNECTIONS:
        raise ValueError(f"connection must be one of {', '.join(CONNECTIONS)}, not {connection!r}")
    width, length = devices.check_res_size(width, length)
    return units, width, length, dummies


def default_name(units, width, length, dummies, connection):
    return f"res_{connection}_{units}_w{width:g}_l{length:g}_d{dummies}".replace(".", "p")


def pins(units, connection):
    if connection == "string":
        return [f"t{number}" for number in range(units + 1)] + ["VSS"]
    return [f"{end}{number}" for number in range(1, units + 1) for end in "ab"] + ["VSS"]


def resistor_array(units, width=0.69, length=2.9, dummies=1, connection="string", name=None, kit=tech.KIT):
    units, width, length, dummies = _check(units, width, length, dummies, connection, kit)
    if name is None:
        name = default_name(units, width, length, dummies, connection)
    cell = Cell(name, pins=pins(units, connection))
    model = devices.res_model(width)

    pitch = draw.snap(width + UNIT_SPACE)
    head = devices.RES_HEAD
    count = units + 2 * dummies
    heads = []
    for index in range(count):
        heads.append(devices.res_xhigh_po(cell, index * pitch, 0.0, width, length))
    poly = (0.0, -head, (count - 1) * pitch + width, length + head)
    devices.res_implants(cell, *poly)

    clearance = RING_CLEARANCE
    inner = (poly[0] - clearance, poly[1] - clearance, poly[2] + clearance, poly[3] + clearance)
    ring = rings.ptap_ring(cell, *(draw.snap(value) for value in inner))
    draw.rect(cell, "psdm", *ring.outer)  # the ring's psdm grows over the array

    # dummies on VSS
    dummy_indices = list(range(dummies)) + list(range(count - dummies, count))
    for number, index in enumerate(dummy_indices, start=1):
        bottom, top = heads[index]
        draw.rect(cell, "met1", bottom[0], ring.centre[1], bottom[2], bottom[3])
        draw.rect(cell, "met1", top[0], top[1], top[2], ring.centre[3])
        cell.add_device(f"XD{number}", ("VSS", "VSS", "VSS"), model, w=width, l=length)

    # active units
    active = list(range(dummies, dummies + units))
    if connection == "string":
        _string(cell, heads, active, model, width, length)
    else:
        _independent(cell, heads, active, model, width, length)
    return cell


def _string(cell, heads, active, model, width, length):
    first_bottom = heads[active[0]][0]
    cell.add_port("t0", "met1", draw.box(*first_bottom))
    for number, index in enumerate(active, start=1):
        side = 1 if number % 2 else 0
        lower = f"t{number - 1}"
        upper = f"t{number}"
        cell.add_device(f"XR{number}", (lower, upper, "VSS"), model, w=width, l=length)
        if index == active[-1]:
            cell.add_port(upper, "met1", draw.box(*heads[index][side]))
            continue
        here = heads[index][side]
        there = heads[index + 1][side]
        strap = (here[0], here[1], there[2], here[3])
        draw.rect(cell, "met1", *strap)
        cell.add_port(upper, "met1", draw.box(*strap))


def _independent(cell, heads, active, model, width, length):
    for number, index in enumerate(active, start=1):
        bottom, top = heads[index]
        cell.add_port(f"a{number}", "met1", draw.box(*bottom))
        cell.add_port(f"b{number}", "met1", draw.box(*top))
        cell.add_device(f"XR{number}", (f"a{number}", f"b{number}", "VSS"), model, w=width, l=length)
