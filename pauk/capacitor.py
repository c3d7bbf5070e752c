from pauk.cell import ParameterError
from pauk.primitives.cap_array import cap_array
from pauk.primitives.mos_capacitor import mos_capacitor

KINDS = {
    "mim": ("unit", "rows", "columns"),
    "mos": ("w", "l", "fingers", "rows", "columns"),
    "mos_mim": ("w", "l", "fingers", "rows", "columns"),
}


def read(table, where):
    """The kind and the primitive's parameters of a capacitor table of the sizing file, such as pump_core.flying."""
    if not isinstance(table, dict):
        raise ParameterError(f"{where} = {table!r} is outside its limit (a table with a kind)")
    kind = table.get("kind")
    if kind not in KINDS:
        shown = "missing" if "kind" not in table else repr(kind)
        raise ParameterError(f"{where}.kind = {shown} is outside its limit ({', '.join(KINDS)})")
    keys = KINDS[kind]
    missing = [key for key in keys if key not in table]
    if missing:
        raise ParameterError(f"{where}.{missing[0]} is missing (kind {kind} takes {', '.join(keys)})")
    unknown = [key for key in table if key != "kind" and key not in keys]
    if unknown:
        raise ParameterError(f"{where}.{unknown[0]} is not a key of kind {kind} (it takes {', '.join(keys)})")
    parameters = {key: table[key] for key in keys}
    if kind != "mim":
        parameters["mim"] = kind == "mos_mim"
    return kind, parameters


def capacitor(layout, table, where):
    """The cap_array or mos_capacitor cell of a capacitor table, with pin T on TopMetal1 and pin B on Metal5."""
    kind, parameters = read(table, where)
    draw = cap_array if kind == "mim" else mos_capacitor
    try:
        return draw(layout, **parameters)
    except ParameterError as error:
        raise ParameterError(f"{where}: {error}") from None
