import numbers
import os
import sys

import klayout.db as db

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"


class KitError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = os.path.join(root, "ihp-sg13g2")
    if not os.path.isdir(kit):
        raise KitError(f"no ihp-sg13g2 kit under PDK_ROOT ({root})")
    return kit


def library():
    found = db.Library.library_by_name(LIBRARY, TECHNOLOGY)
    if found is not None:
        return found
    python = os.path.join(kit_root(), "libs.tech", "klayout", "python")
    for folder in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if not os.path.isdir(folder):
            raise KitError(f"kit PCell folder missing: {folder}")
        if folder not in sys.path:
            sys.path.insert(0, folder)
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev on import
    found = db.Library.library_by_name(LIBRARY, TECHNOLOGY)
    if found is None:
        raise KitError(f"{LIBRARY} did not register")
    return found


def new_layout():
    library()
    layout = db.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    return layout


def to_string(value):
    # PCells take lengths as strings in metres with a suffix, such as '2u', and counts as bare whole
    # numbers, so a length must reach here as a float: an int 20 would be read as 20 m
    if isinstance(value, str):
        return value
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TypeError(f"a PCell parameter cannot be {value!r}")
    if isinstance(value, numbers.Integral):
        return str(int(value))
    nanometres = round(value * 1000)
    return f"{nanometres}n"


def device(layout, name, **parameters):
    library()
    strings = {key: to_string(value) for key, value in parameters.items()}
    cell = layout.create_cell(name, LIBRARY, strings)
    if cell is None:
        raise KitError(f"PCell {name} not found in {LIBRARY}")
    return cell
