"""Device drawings of our own: the res_xhigh_po unit.

The unit is drawn the way Magic's sky130A technology reads a 2 kohm/sq poly
resistor from GDS: poly under poly_res for the body, a head of res.head poly at
each end holding one licon.1b by licon.1c slot per licon.8a column, and npc,
psdm and urpm over the poly. Magic then reports l as the poly_res length, which
is the l of the model and of our netlist.
"""

from moonlit import draw, tech

RES_MODEL = "sky130_fd_pr__res_xhigh_po"


def res_model(width):
    """The fixed-width subcircuit name that Magic extracts for a unit of `width`."""
    return f"{RES_MODEL}_{width:.2f}".replace(".", "p")


def check_res_size(width, length):
    if not any(abs(width - allowed) < 1e-9 for allowed in tech.XHIGH_PO_WIDTHS):
        allowed = ", ".join(f"{w}" for w in tech.XHIGH_PO_WIDTHS)
        raise ValueError(f"width {width} um is not a res_xhigh_po width; allowed: {allowed} um")
    if length < tech.XHIGH_PO_MIN_LENGTH - 1e-9:
        raise ValueError(f"length {length} um is below the kit minimum of {tech.XHIGH_PO_MIN_LENGTH} um")
    if not tech.on_grid(length):
        raise ValueError(f"length {length} um is off the {tech.GRID} um grid")


def res_slots(width):
    """x offsets (from the left poly edge) of the head slots across a unit of `width`."""
    slot = tech.rule("licon.1b")
    border = tech.rule("licon.8a")
    space = 0.52
    count = max(1, int((width - 2 * border + space) // (slot + space)))
    span = count * slot + (count - 1) * space
    first = draw.snap((width - span) / 2)
    return [first + index * (slot + space) for index in range(count)]


def head_metal_width(width):
    slots = res_slots(width)
    enclosure = tech.rule("li.5")
    return slots[-1] + tech.rule("licon.1b") - slots[0] + 2 * enclosure


def res_xhigh_po(cell, x, y, width, length):
    """Draws one unit with its left poly edge at x and its body from y to y + length.
    Returns the met1 boxes of the bottom and top heads, in um, as (x0, y0, x1, y1)."""
    check_res_size(width, length)
    head = tech.rule("res.head")
    slot_width = tech.rule("licon.1b")
    slot_length = tech.rule("licon.1c")
    enclosure = tech.rule("li.5")

    draw.rect(cell, "poly", x, y - head, x + width, y + length + head)
    draw.rect(cell, "poly_res", x, y, x + width, y + length)

    slots = res_slots(width)
    heads = []
    for slot_bottom in (y - slot_length, y + length):
        for offset in slots:
            draw.rect(cell, "licon", x + offset, slot_bottom, x + offset + slot_width, slot_bottom + slot_length)
        metal = (x + slots[0] - enclosure, slot_bottom - enclosure,
                 x + slots[-1] + slot_width + enclosure, slot_bottom + slot_length + enclosure)
        draw.rect(cell, "li", *metal)
        draw.rect(cell, "met1", *metal)
        for offset in slots:
            draw.mcon_row(cell, x + offset, slot_bottom, x + offset + slot_width, slot_bottom + slot_length)
        heads.append(metal)
    return heads[0], heads[1]


def res_implants(cell, x0, y0, x1, y1):
    """npc and urpm over a group of units whose poly spans the box (um)."""
    npc = tech.rule("npc.res")
    urpm = tech.rule("rpm.3")
    draw.rect(cell, "npc", x0 - npc, y0 - npc, x1 + npc, y1 + npc)
    grow_x = max(urpm, draw.snap((tech.rule("urpm.1a") - (x1 - x0)) / 2 + tech.GRID))
    grow_y = max(urpm, draw.snap((tech.rule("urpm.1a") - (y1 - y0)) / 2 + tech.GRID))
    draw.rect(cell, "urpm", x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y)
