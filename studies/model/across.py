import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

from pauk import fit, model  # noqa: E402

PAIRS = (("ss_cold_1v08", "ss_hot_1v08"), ("ss_hot_1v08", "ss_cold_1v08"),
         ("ff_cold_1v32", "ff_hot_1v32"), ("ss_cold_1v08", "ss_cold_1v32"))


def worst_errors(rows, constants, condition):
    vneg, supply = 0.0, 0.0
    for point in rows:
        if point.condition != condition or not point.good:
            continue
        inputs = (point.c, point.w, point.iout, point.f, point.vdd, point.alpha, point.beta, constants)
        vneg = max(vneg, abs(fit.relative_pct(float(model.vneg(*inputs)), point.vneg)))
        supply = max(supply, abs(fit.relative_pct(float(model.supply(*inputs)), point.supply)))
    return vneg, supply


def main():
    rows = fit.read_sweeps(HERE / "sweeps.csv")
    fitted = model.load_fit(HERE / "fit.json")
    for source, target in PAIRS:
        vneg, supply = worst_errors(rows, fitted[source], target)
        print(f"constants of {source} on the rows of {target}: worst VNEG error {vneg:.1f} %, "
              f"worst supply error {supply:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
