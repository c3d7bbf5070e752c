import klayout.db as db

from pauk.cell import Cell

SIDES = {"x": ("LEFT", "RIGHT"), "y": ("BOTTOM", "TOP")}


def offset(first, second, direction):
    if first is second and first.self_pitch:
        pitch = first.self_pitch[0 if direction == "x" else 1]
        return (pitch, 0) if direction == "x" else (0, pitch)
    if first.boundary is None or second.boundary is None:
        raise ValueError(f"{first.name} or {second.name} states no abutment boundary")
    if direction == "x":
        return first.boundary.right - second.boundary.left, first.boundary.bottom - second.boundary.bottom
    return first.boundary.left - second.boundary.left, first.boundary.top - second.boundary.bottom


def net(cell, pin, side, same):
    # substrate ties join through the substrate, and a cell beside its own copy joins its wells or shared edges
    domain = cell.shared.get(pin)
    if domain == "substrate":
        return "SUB"
    if domain == "self" and same:
        return pin
    return f"{side}_{pin}"


def abut(layout, first, second, direction, name):
    """Two cells boundary to boundary, the second to the right of (x) or above (y) the first."""
    if direction not in SIDES:
        raise ValueError(f"direction = {direction} is outside its limit (x or y)")
    same = first is second
    sides = SIDES[direction]
    nets = [{pin: net(child, pin, side, same) for pin in child.pins} for child, side in zip((first, second), sides)]
    pins = []
    for mapping in nets:
        pins += [value for value in mapping.values() if value not in pins]
    cell = Cell(layout, name, pins)

    dx, dy = offset(first, second, direction)
    for child, mapping, side, shift in ((first, nets[0], sides[0], (0, 0)), (second, nets[1], sides[1], (dx, dy))):
        ports = cell.place(child, db.DTrans(db.DVector(*shift)), side, mapping)
        for pin, found in ports.items():
            for port in found:
                cell.add_port(mapping[pin], port.layer, port.box)
    cell.boundary = first.boundary + db.DTrans(db.DVector(dx, dy)) * second.boundary if first.boundary else None
    return cell
