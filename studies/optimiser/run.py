import argparse
import csv
import json
import math
import pathlib
import subprocess
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

from pauk import batch, design, driver_bench, optimiser  # noqa: E402
from pauk.build import build  # noqa: E402
from pauk.batch import ReportError  # noqa: E402

SEED = 15
BUDGET = 300
POPULATION = 30
RUNS = REPOSITORY / "build" / "optimiser"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot")
SUPPLIES = (1.08, 1.32)
# the hypervolume's reference point: the area row and the supply row
REFERENCE = (60000.0, 120.0)
# pick rule: least worst supply among the finalists that meet every constraint at 18 conditions and whose
# area estimate leaves a fifth of the area row to the laid-out floorplan; else the least area of those
PICK_AREA = 48000.0
# the first sizing as a candidate of the box
HAND = {"frequency": 20.0, "flying_kind": "mim", "flying_rows": 2, "flying_columns": 2, "reservoir_kind": "mim",
        "reservoir_rows": 4, "reservoir_columns": 4, "pmos_finger": 2.0, "pmos_fingers": 10, "nmos_finger": 2.0,
        "nmos_fingers": 5, "last_scale": 1.0, "chain_scale": 1.0, "s3_scale": 1.0, "delay_length": 10.0}
CONDITION_COLUMNS = ["run", "generation", "number", "condition", *optimiser.FIGURES, "seconds", "error"]
FINALIST_COLUMNS = ["finalist", "run", "generation", "number", "corner", "vdd", *optimiser.FIGURES, "seconds",
                    "error"]


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPOSITORY, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPOSITORY,
                             capture_output=True, text=True)
    return (found.stdout.strip() or "unknown") + (" with changes" if changed.stdout.strip() else "")


# THE RUN
def condition_rows(records):
    for record in records:
        for name, outcome in record.outcomes.items():
            row = {"run": record.run, "generation": record.generation, "number": record.number, "condition": name,
                   "seconds": f"{outcome.get('seconds', 0.0):.1f}", "error": outcome.get("error", "")}
            for figure in optimiser.FIGURES:
                value = outcome.get("results", {}).get(figure)
                row[figure] = "" if value is None else f"{value:.6g}"
            yield row


def write_conditions(path, records):
    with pathlib.Path(path).open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=CONDITION_COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(condition_rows(records))


def run(name, workers, budget, population, seed):
    seeded = name == "seeded"
    root = RUNS / name
    root.mkdir(parents=True, exist_ok=True)
    journal = optimiser.Journal(HERE / f"{name}_journal.jsonl")
    if journal.cut is not None:
        print(f"{name}: the journal's last line was cut short by a stop, and its run is made again", flush=True)
    evaluation = optimiser.Evaluation(name, root, workers, screening=seeded, journal=journal)
    revision = commit()
    start = time.monotonic()
    initial = optimiser.seed_population(evaluation, population, seed) if seeded else None
    seeding = time.monotonic() - start

    def after(generation):
        optimiser.write_records(HERE / f"{name}_candidates.csv", evaluation.records)
        write_conditions(HERE / f"{name}_conditions.csv", evaluation.records)
        feasible = sum(record.feasible for record in evaluation.records)
        print(f"{name} generation {generation}: {evaluation.simulated} simulated, {feasible} feasible, "
              f"{time.monotonic() - start:.0f} s", flush=True)

    records = optimiser.optimise(evaluation, seed, budget, population, initial, after=after)
    wall = time.monotonic() - start
    simulated = [record for record in records if record.status in optimiser.SIMULATED]
    summary = {"run": name, "seed": seed, "budget": budget, "population": population, "workers": workers,
               "commit": revision, "wall_s": round(wall, 1), "seeding_s": round(seeding, 1),
               "simulated": len(simulated), "stopped": sum(record.status == "stopped" for record in records),
               "screened": sum(record.status == "screened" for record in records),
               "not_drawable": sum(record.status == "not drawable" for record in records),
               "candidate_s": round(sum(record.seconds for record in simulated) / max(1, len(simulated)), 1),
               "first_feasible": optimiser.first_feasible(records),
               "hypervolume": optimiser.hypervolume(records, REFERENCE)}
    (HERE / f"{name}_summary.json").write_text(json.dumps(summary, indent=2) + "\n")
    print(json.dumps(summary, indent=2))
    return 0


def hand(workers, target, source=None):
    """The short form at every condition of the run on the first sizing, or on a candidate of a run named
    run:generation:number, in a CSV of its own, with the wall time of the whole candidate."""
    candidate, name = HAND, "first sizing"
    if source:
        try:
            run, generation, number = source.split(":")
            where = (run, int(generation), int(number))
        except ValueError:
            raise ReportError(f"{source!r} is not run:generation:number") from None
        found = [record for record in read_records(HERE / f"{run}_candidates.csv")
                 if (record.run, record.generation, record.number) == where]
        if not found:
            raise ReportError(f"no candidate {source}")
        candidate, name = found[0].candidate, f"candidate {source}"
    evaluation = optimiser.Evaluation("hand", RUNS / "hand", workers)
    start = time.monotonic()
    evaluation(optimiser.encode(candidate)[None, :], 0)
    wall = time.monotonic() - start
    record = evaluation.records[0]
    write_conditions(target, [record])
    print(f"{name}: {record.status}, {record.reason or 'no constraint broken'}, {wall:.0f} s on {workers} workers, "
          f"{record.seconds:.0f} s of ngspice, commit {commit()}")
    return 0


# READING THE RUNS BACK
def read_records(path):
    """The candidates of a run's CSV as records, in the order they were evaluated; a garbled row fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: file not found")
    records = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in optimiser.COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise ReportError(f"{path}: missing columns {', '.join(missing)}")
        for line, row in enumerate(reader, start=2):
            try:
                candidate = optimiser.parse_candidate(row)
                record = optimiser.Record(row["run"], int(row["generation"]), int(row["number"]), row["status"],
                                          candidate, float(row["area_um2"]), reason=row["reason"],
                                          seconds=float(row["seconds"]))
                if record.status == "simulated":
                    record.worst = {figure: float(row[figure]) for figure in optimiser.FIGURES}
                    record.places = {figure: row[f"{figure}_at"] for figure in optimiser.FIGURES}
                    record.supply_ua = record.worst["supply_ua"]
                    record.violation = optimiser.violations(record.worst, optimiser.constraint_bounds())
                    if (row["feasible"] == "yes") != record.feasible:
                        raise ValueError(f"feasible reads {row['feasible']!r} against its figures")
                elif record.status == "stopped":
                    names = optimiser.FORM_FIGURES["startup"]
                    record.worst = {figure: float(row[figure]) for figure in names}
                    record.places = {figure: row[f"{figure}_at"] for figure in names}
                    record.violation = optimiser.violations(record.worst, optimiser.constraint_bounds())
                    if row["feasible"] != "no" or not any(record.violation > 0):
                        raise ValueError("a stopped candidate that breaks no start-up constraint")
                elif record.status not in ("failed", "screened", "not drawable"):
                    raise ValueError(f"status {record.status!r}")
            except (KeyError, ValueError, TypeError, optimiser.OptimiserError) as error:
                raise ReportError(f"{path}: line {line}: {error}") from None
            records.append(record)
    return records


# FINALISTS
def full_run(netlist, corner, vdd, period):
    folder = batch.worker_folder()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        header = driver_bench.write_header(folder / "header.spice", corner, vdd, optimiser.ILOAD)
        results, _ = driver_bench.run(optimiser.CELL, folder / "run", header, netlist, vdd, optimiser.ILOAD, period)
    except (driver_bench.BenchError, OSError, ValueError) as error:
        return {"error": str(error).splitlines()[0], "seconds": time.monotonic() - start}
    return {"results": results, "error": "", "seconds": time.monotonic() - start}


def finalists(workers):
    records = read_records(HERE / "seeded_candidates.csv") + read_records(HERE / "unseeded_candidates.csv")
    chosen = optimiser.finalists(records)
    if not chosen:
        raise ReportError("no feasible candidate in either run, so there is no finalist")
    folder = RUNS / "finalists"
    folder.mkdir(parents=True, exist_ok=True)
    points, owners = [], []
    for index, record in enumerate(chosen):
        candidate_sizes = optimiser.sizes(record.candidate)
        _, _, netlist = optimiser.drawn(candidate_sizes)
        path = folder / f"finalist_{index}.spice"
        path.write_text(netlist)
        period = 1 / design.frequency(candidate_sizes)
        for vdd in SUPPLIES:
            for corner in CORNERS:
                points.append((str(path.resolve()), corner, vdd, period))
                owners.append((index, record, corner, vdd))
    outcomes = batch.run_points(full_run, points, folder / "workers", workers)
    with (HERE / "finalists.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FINALIST_COLUMNS, lineterminator="\n")
        writer.writeheader()
        for (index, record, corner, vdd), outcome in zip(owners, outcomes):
            row = {"finalist": index, "run": record.run, "generation": record.generation, "number": record.number,
                   "corner": corner, "vdd": f"{vdd:g}", "seconds": f"{outcome['seconds']:.1f}",
                   "error": outcome["error"]}
            for figure in optimiser.FIGURES:
                value = outcome.get("results", {}).get(figure)
                row[figure] = "" if value is None else f"{value:.6g}"
            writer.writerow(row)
    print(f"{len(chosen)} finalists at {len(CORNERS) * len(SUPPLIES)} conditions, commit {commit()}")
    return 0


# REPORT
def read_finalists(path):
    """Each finalist's figures at every corner and supply; a garbled or missing condition fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: file not found")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in FINALIST_COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise ReportError(f"{path}: missing columns {', '.join(missing)}")
        for line, row in enumerate(reader, start=2):
            try:
                index = int(row["finalist"])
                where = (row["corner"], float(row["vdd"]))
                entry = found.setdefault(index, {"source": (row["run"], int(row["generation"]), int(row["number"])),
                                                 "conditions": {}})
                if where in entry["conditions"]:
                    raise ValueError(f"{where[0]} at {where[1]:g} V given twice")
                if row["error"]:
                    entry["conditions"][where] = {"error": row["error"]}
                else:
                    entry["conditions"][where] = {figure: float(row[figure]) for figure in optimiser.FIGURES}
            except (KeyError, ValueError) as error:
                raise ReportError(f"{path}: line {line}: {error}") from None
    for index, entry in found.items():
        absent = [f"{corner} at {vdd:g} V" for vdd in SUPPLIES for corner in CORNERS
                  if (corner, vdd) not in entry["conditions"]]
        if absent:
            raise ReportError(f"{path}: finalist {index} has no figures for {', '.join(absent)}")
    return found


def qualification(entry, bounds):
    """The worst of each figure over the 18 conditions with where it lies, and the constraints it breaks;
    a failed run breaks every constraint."""
    failed = [f"{corner} at {vdd:g} V: {values['error']}" for (corner, vdd), values in entry["conditions"].items()
              if "error" in values]
    if failed:
        return {}, {}, failed
    worst, places = {}, {}
    for (corner, vdd), values in entry["conditions"].items():
        for figure in optimiser.FIGURES:
            if figure not in worst or values[figure] > worst[figure]:
                worst[figure], places[figure] = values[figure], f"{corner} at {vdd:g} V"
    broken = [f"{figure} {worst[figure]:.4g} at {places[figure]}, bound {bounds[figure]:.4g}"
              for figure in optimiser.CONSTRAINED if worst[figure] > bounds[figure]]
    return worst, places, broken


def choose(entries, areas, bounds, limit=PICK_AREA):
    """The pick rule of README.md: the index of the pick, or None when no finalist qualifies."""
    qualified = []
    for index, entry in entries.items():
        worst, _, broken = qualification(entry, bounds)
        if not broken:
            qualified.append((index, areas[index], worst["supply_ua"]))
    if not qualified:
        return None
    small = [item for item in qualified if item[1] <= limit]
    if small:
        return min(small, key=lambda item: (item[2], item[1]))[0]
    return min(qualified, key=lambda item: (item[1], item[2]))[0]


def convergence(records, reference=REFERENCE):
    """Hypervolume after each simulated candidate, in the order they ran."""
    series, seen = [], []
    for record in records:
        if record.status not in optimiser.SIMULATED:
            continue
        seen.append(record)
        series.append(optimiser.hypervolume(seen, reference))
    return series


def read_conditions(path):
    """Each short-form figure of a run's conditions CSV by (run, generation, number, condition); a garbled
    row fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: file not found")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in CONDITION_COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise ReportError(f"{path}: missing columns {', '.join(missing)}")
        for line, row in enumerate(reader, start=2):
            try:
                where = (row["run"], int(row["generation"]), int(row["number"]), row["condition"])
                found[where] = {figure: float(row[figure]) for figure in optimiser.FIGURES if row[figure]}
            except (KeyError, ValueError) as error:
                raise ReportError(f"{path}: line {line}: {error}") from None
    return found


SHORT_FIGURES = ("vneg_v", "supply_ua", "ripple_mv")


def short_against_full(entries, short):
    """Table rows of each finalist's settled short-form figures beside the full bench's at the same corner
    and supply, with the largest difference of VNEG and supply in percent."""
    rows, worst = [], {"vneg_v": 0.0, "supply_ua": 0.0}
    for index, entry in sorted(entries.items()):
        run, generation, number = entry["source"]
        for condition in optimiser.CONDITIONS:
            if condition.form != "settled":
                continue
            key = (run, generation, number, condition.name + "_settled")
            if key not in short:
                raise ReportError(f"finalist {index}: no short-form figures at {condition.name}")
            full = entry["conditions"].get((condition.corner, condition.vdd))
            if full is None or "error" in full:
                raise ReportError(f"finalist {index}: no full-bench figures at {condition.name}")
            cells = []
            for figure in SHORT_FIGURES:
                quick, whole = short[key][figure], full[figure]
                difference = 100 * (quick - whole) / abs(whole)
                if figure in worst:
                    worst[figure] = max(worst[figure], abs(difference))
                cells.append(f"{whole:.4g} / {quick:.4g} ({difference:+.2f} %)")
            rows.append(f"| {index} | {condition.corner}, {condition.vdd:g} V | " + " | ".join(cells) + " |")
    head = ["| Finalist | Condition | vneg_v, full / short | supply_ua, full / short | ripple_mv, full / short |",
            "|---|---|---|---|---|"]
    return "\n".join(head + rows), worst


# PICK
def finalist_records(entries):
    """The candidate record of each finalist, found by its run, generation and number."""
    records = {}
    for name in ("seeded", "unseeded"):
        for record in read_records(HERE / f"{name}_candidates.csv"):
            records[(record.run, record.generation, record.number)] = record
    missing = [index for index, entry in entries.items() if entry["source"] not in records]
    if missing:
        raise ReportError(f"finalist {missing[0]} names no candidate of the runs")
    return {index: records[entry["source"]] for index, entry in entries.items()}


def pick():
    entries = read_finalists(HERE / "finalists.csv")
    records = finalist_records(entries)
    bounds = optimiser.constraint_bounds()
    chosen = choose(entries, {index: record.area_um2 for index, record in records.items()}, bounds)
    if chosen is None:
        for index, entry in sorted(entries.items()):
            print(f"finalist {index}: " + "; ".join(qualification(entry, bounds)[2]))
        raise ReportError("no finalist meets every constraint at 18 conditions, so nothing is picked")
    base = design.load()
    new = optimiser.sizes(records[chosen].candidate, base)
    design.DEFAULT.write_text(optimiser.rewrite_sizes(design.DEFAULT.read_text(), optimiser.changes_of(base, new)))
    print(f"picked finalist {chosen} ({records[chosen].run}, generation {records[chosen].generation}, "
          f"number {records[chosen].number}), written to {design.DEFAULT.relative_to(REPOSITORY)}")
    return 0


# PLOTS AND TABLES
def plots(runs, chosen, picked):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(11, 4.5), sharex=True, sharey=True)
    for axis, (name, records) in zip(axes, runs.items()):
        infeasible = [record for record in records if record.status == "simulated" and not record.feasible]
        feasible = [record for record in records if record.feasible]
        front = optimiser.front(records)
        axis.scatter([r.area_um2 for r in infeasible], [r.supply_ua for r in infeasible], s=10, c="0.7",
                     label="simulated, infeasible")
        axis.scatter([r.area_um2 for r in feasible], [r.supply_ua for r in feasible], s=14, c="tab:blue",
                     label="feasible")
        axis.plot([r.area_um2 for r in front], [r.supply_ua for r in front], "-o", c="tab:red", ms=4,
                  label="front")
        for record in chosen:
            if record.run == name:
                axis.scatter([record.area_um2], [record.supply_ua], s=80, facecolors="none", edgecolors="k")
        if picked is not None and picked.run == name:
            axis.scatter([picked.area_um2], [picked.supply_ua], s=160, marker="*", c="gold", edgecolors="k",
                         label="pick")
        axis.set_title(f"{name} run")
        axis.set_xlabel("charge_pump area estimate (um2)")
        axis.set_xlim(0, 80000)
        axis.set_ylim(40, 160)
        axis.axvline(REFERENCE[0], c="0.5", lw=0.8, ls="--")
        axis.axhline(REFERENCE[1], c="0.5", lw=0.8, ls="--")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("worst supply current (uA)")
    axes[0].legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "pareto.png", dpi=110)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(7, 4))
    for name, records in runs.items():
        series = convergence(records)
        axis.plot(range(1, len(series) + 1), [value / 1e6 for value in series], label=name)
    axis.set_xlabel("simulated candidates")
    axis.set_ylabel("hypervolume (um2 x uA / 1e6)")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(HERE / "convergence.png", dpi=110)
    plt.close(figure)


def run_table(summaries, runs):
    lines = ["| Run | Commit | Simulated | Stopped at start-up | Screened | Failed | Not drawable | Feasible | "
             "First feasible | Hypervolume (um2 x uA) | Wall time | Per candidate |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, summary in summaries.items():
        records = runs[name]
        failed = sum(record.status == "failed" for record in records)
        stopped = sum(record.status == "stopped" for record in records)
        feasible = sum(record.feasible for record in records)
        first = summary["first_feasible"] if summary["first_feasible"] is not None else "none"
        lines.append(f"| {name} | {summary['commit']} | {summary['simulated']} | {stopped} | {summary['screened']} | "
                     f"{failed} | {summary['not_drawable']} | {feasible} | {first} | {summary['hypervolume']:.4g} | "
                     f"{summary['wall_s'] / 3600:.2f} h on {summary['workers']} workers | "
                     f"{summary['candidate_s']:.0f} s of ngspice |")
    return "\n".join(lines)


def finalist_table(entries, records, bounds, picked):
    names = ["vneg_v", "supply_ua", "ripple_mv", "startup_us", "stress_v", "junction_v", "skew_settled_ps",
             "skew_first_ps"]
    lines = ["| Finalist | From | Area (um2) | " + " | ".join(names) + " | Meets every constraint |",
             "|---|---|---|" + "---|" * len(names) + "---|"]
    for index, entry in sorted(entries.items()):
        worst, places, broken = qualification(entry, bounds)
        record = records[index]
        cells = [f"{worst[name]:.4g} ({places[name]})" if worst else "failed" for name in names]
        mark = " (pick)" if index == picked else ""
        lines.append(f"| {index}{mark} | {record.run} {record.generation}/{record.number} | {record.area_um2:.0f} | "
                     + " | ".join(cells) + f" | {'yes' if not broken else 'no: ' + '; '.join(broken)} |")
    return "\n".join(lines)


def report():
    runs = {name: read_records(HERE / f"{name}_candidates.csv") for name in ("seeded", "unseeded")}
    summaries = {}
    for name in runs:
        path = HERE / f"{name}_summary.json"
        if not path.is_file():
            raise ReportError(f"{path}: file not found")
        summaries[name] = json.loads(path.read_text())
    bounds = optimiser.constraint_bounds()
    entries = read_finalists(HERE / "finalists.csv")
    records = finalist_records(entries)
    picked = choose(entries, {index: record.area_um2 for index, record in records.items()}, bounds)
    plots(runs, list(records.values()), records.get(picked))
    batch.replace_table(HERE / "README.md", run_table(summaries, runs), "<!-- runs: begin -->", "<!-- runs: end -->")
    batch.replace_table(HERE / "README.md", finalist_table(entries, records, bounds, picked),
                        "<!-- finalists: begin -->", "<!-- finalists: end -->")
    short = {}
    for name in runs:
        short.update(read_conditions(HERE / f"{name}_conditions.csv"))
    table, worst = short_against_full(entries, short)
    batch.replace_table(HERE / "README.md", table, "<!-- short: begin -->", "<!-- short: end -->")
    print(f"short form against the full bench: VNEG within {worst['vneg_v']:.2f} %, supply within "
          f"{worst['supply_ua']:.2f} %")
    if picked is not None:
        from pauk import model
        batch.replace_table(HERE / "README.md",
                            budget_table(records[picked].candidate, entries[picked], records[picked].area_um2,
                                         model.load_fit(optimiser.FIT), bounds),
                            "<!-- budget: begin -->", "<!-- budget: end -->")
    print(f"pareto.png, convergence.png and the README's tables written; pick: finalist {picked}")
    return 0


# BUDGET
def budget_table(candidate, entry, area_estimate, fitted, bounds):
    """The plan's budget table at a candidate: hand and model figures beside the worst simulated ones of
    its 18-condition check."""
    from pauk import model, spice

    candidate_sizes = optimiser.sizes(candidate)
    parts = {"flying": optimiser.capacitor_parts(candidate_sizes["pump_core"]["flying"]),
             "reservoir": optimiser.capacitor_parts(candidate_sizes["reservoir"]["capacitor"])}
    worst, places, _ = qualification(entry, bounds)
    f = candidate["frequency"] * 1e6
    low = optimiser.Condition("ss_cold", 1.08, "settled")
    hot = optimiser.Condition("ff_hot", 1.32, "settled")
    c, w, iout, _, vdd, alpha, beta = optimiser.model_inputs(candidate, low, parts)
    vneg_model = float(model.vneg(c, w, iout, f, vdd, alpha, beta, fitted[low.name]))
    quarter = float(model.vneg(c, w / 4, iout, f, vdd, alpha, beta, fitted[low.name]))
    supply_model = 1e6 * float(model.supply(*optimiser.model_inputs(candidate, hot, parts), fitted[hot.name]))
    tank = min(parts["reservoir"][0] * spice.mim_scale(cap) + parts["reservoir"][1] for cap in ("bcs", "wcs")) * 1e-12
    ripple = iout / (2 * f * tank) * 1e3
    settle = 2.3 * tank / (2 * c * f) * 1e6
    rows = [
        ("VNEG at ss_cold, 1.08 V", f"model {vneg_model:.3f} V (load loss {iout / (2 * c * f) * 1e3:.0f} mV)",
         f"{worst['vneg_v']:.4f} V worst ({places['vneg_v']})", "-0.85 V"),
        ("VNEG with MP1 and MP2 at a quarter width (finding R7)", f"model {quarter:.3f} V at ss_cold, 1.08 V",
         "the fault transfer_pmos_quarter comes with the block", "-0.85 V"),
        ("ripple", f"Iout / (2 f C_reservoir) = {ripple:.1f} mV at low MIM, plus spikes",
         f"{worst['ripple_mv']:.2f} mV ({places['ripple_mv']})", "20 mV"),
        ("supply at ff_hot, 1.32 V", f"model {supply_model:.1f} uA with the fitted buffer and no detector",
         f"{worst['supply_ua']:.1f} uA worst ({places['supply_ua']})", "120 uA"),
        ("area of charge_pump", f"{area_estimate:.0f} um2 drawn, with the 15 % allowance", "the layout comes next",
         "60,000 um2"),
        ("start-up", f"2.3 C_reservoir / (2 C f) = {settle:.2f} us", f"{worst['startup_us']:.3f} us ({places['startup_us']})",
         "10 us"),
        ("stress", "", f"{worst['stress_v']:.3f} V ({places['stress_v']})", "1.65 V"),
        ("junction forward bias", "", f"{worst['junction_v']:.3f} V ({places['junction_v']})", "0.5 V (own row)"),
        ("A and B skew, settled and first edge", "",
         f"{worst['skew_settled_ps']:.1f} and {worst['skew_first_ps']:.1f} ps", "25 and 30 ps"),
    ]
    lines = ["| Budget | Hand or model | Simulated, 18 conditions, schematic | Limit |", "|---|---|---|---|"]
    lines += [f"| {name} | {hand} | {simulated} | {limit} |" for name, hand, simulated, limit in rows]
    return "\n".join(lines)


# RFMODE
RFMODE_CORNER = "ss_hot"


def with_rfmode(text):
    """The netlist with rfmode=1 on every device of every mos_capacitor subcircuit, so that the channel's
    series resistance is simulated (finding S9); a netlist without one fails."""
    lines, inside, changed = [], False, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].startswith("mos_capacitor")
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0].upper().startswith("XM") and "sg13_lv_pmos" in words:
            if any(word.startswith("rfmode=") for word in words):
                raise ReportError(f"{words[0]} already sets rfmode")
            line += " rfmode=1"
            changed += 1
        lines.append(line)
    if not changed:
        raise ReportError("the netlist holds no mos_capacitor device")
    return "\n".join(lines) + "\n", changed


def rfmode(workers):
    sizes = design.load()
    _, _, netlist = optimiser.drawn(sizes)
    folder = RUNS / "rfmode"
    folder.mkdir(parents=True, exist_ok=True)
    plain = folder / "charge_pump.spice"
    plain.write_text(netlist)
    text, count = with_rfmode(netlist)
    rf = folder / "charge_pump_rfmode.spice"
    rf.write_text(text)
    period = 1 / design.frequency(sizes)
    points = [(str(path.resolve()), RFMODE_CORNER, vdd, period) for path in (plain, rf) for vdd in SUPPLIES]
    outcomes = batch.run_points(full_run, points, folder / "workers", workers)
    with (HERE / "rfmode.csv").open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["rfmode", "corner", "vdd", *optimiser.FIGURES, "error"])
        for (path, corner, vdd, _), outcome in zip(points, outcomes):
            results = outcome.get("results", {})
            writer.writerow([1 if path.endswith("_rfmode.spice") else 0, corner, f"{vdd:g}",
                             *(f"{results[name]:.6g}" if name in results else "" for name in optimiser.FIGURES),
                             outcome["error"]])
    print(f"{count} capacitor devices with rfmode=1, {RFMODE_CORNER} at {', '.join(map(str, SUPPLIES))} V, "
          f"commit {commit()}")
    return 0 if all(not outcome["error"] for outcome in outcomes) else 1


# BOX
def box(folder):
    """The block cells at both ends of the box in each capacitor kind, each end in its own folder with its
    sizing file, for signoff/box.toml."""
    text = design.DEFAULT.read_text()
    base = design.load()
    for end in ("smallest", "largest"):
        for kind in optimiser.KINDS:
            candidate_sizes = optimiser.sizes(optimiser.box_end(end, kind), base)
            target = pathlib.Path(folder) / f"{end}_{kind}"
            target.mkdir(parents=True, exist_ok=True)
            (target / "switch_driver.toml").write_text(
                optimiser.rewrite_sizes(text, optimiser.changes_of(base, candidate_sizes)))
            build(target, candidate_sizes, {})
            areas, _, _ = optimiser.drawn(candidate_sizes)
            print(f"{end}_{kind}: " + ", ".join(f"{name} {value:.0f} um2" for name, value in areas.items()))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/optimiser/run.py")
    parser.add_argument("--run", choices=("seeded", "unseeded"))
    parser.add_argument("--finalists", action="store_true")
    parser.add_argument("--hand", type=pathlib.Path, help="run the first sizing's short form into this CSV")
    parser.add_argument("--from", dest="source", help="with --hand, a candidate of a run, as run:generation:number")
    parser.add_argument("--box", type=pathlib.Path, help="draw both ends of the box into this folder")
    parser.add_argument("--pick", action="store_true", help="write the pick into designs/switch_driver.toml")
    parser.add_argument("--report", action="store_true", help="plots and the README's tables")
    parser.add_argument("--rfmode", action="store_true",
                        help="the design's charge_pump at ss_hot with rfmode=1 on its MOS capacitors, and without")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--budget", type=int, default=BUDGET)
    parser.add_argument("--population", type=int, default=POPULATION)
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args(argv)
    try:
        if arguments.run:
            return run(arguments.run, arguments.workers, arguments.budget, arguments.population, arguments.seed)
        if arguments.finalists:
            return finalists(arguments.workers)
        if arguments.hand:
            return hand(arguments.workers, arguments.hand, arguments.source)
        if arguments.box:
            return box(arguments.box)
        if arguments.pick:
            return pick()
        if arguments.report:
            return report()
        if arguments.rfmode:
            return rfmode(arguments.workers)
    except (ReportError, optimiser.OptimiserError, OSError) as error:
        print(f"optimiser: {error}", file=sys.stderr)
        return 1
    parser.error("nothing to do: give --run or --finalists")
    return 2


if __name__ == "__main__":
    sys.exit(main())
