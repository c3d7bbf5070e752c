import pathlib
import tomllib

DEFAULT = pathlib.Path(__file__).resolve().parent.parent / "designs" / "switch_driver.toml"


def load(path=DEFAULT):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"sizing file missing: {path}")
    with path.open("rb") as handle:
        return tomllib.load(handle)
