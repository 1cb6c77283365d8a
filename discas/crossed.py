"""Crossed corners: the four shortest benches at the crossings of supply, temperature and process, judged by signoff."""

import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/discas.toml")
OUT = Path("build/crossed")
TABLE = Path("doc/crossed_corners.csv")
COMMAND = "python3 -m discas.crossed"
JOBS = 3

BENCHES = ("startup", "loop", "headroom", "column")


class CrossedError(Exception):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    supply: str
    temperature: str
    passives: str | None
    reason: str


# Crossings of the locked corners' extremes. Note that sky130A's sf section
# slows the pfet and speeds the nfet, and fs does the reverse (checked with
# one operating point of each device), so the names follow the kit.
CROSSINGS = (
    Crossing("ss_cold_low", "ss", "low", "cold", "low",
             "slow and cold with low MIM capacitors, where ss_cold has high ones"),
    Crossing("ss_cold_hv", "ss", "high", "cold", "high",
             "slow and cold at high supply, where fd sits highest and the body effect on Mrst is largest"),
    Crossing("ff_hot_lv", "ff", "low", "hot", "high",
             "fast and hot at low supply with high MIM capacitors, the most leakage with the least headroom"),
    Crossing("ff_cold", "ff", "high", "cold", "high",
             "fast and cold at high supply with high MIM capacitors, the fastest reset loop"),
    Crossing("fs_hot_hv", "fs", "high", "hot", None,
             "fast pfet with slow nfet, hot at high supply, the least Mrst overdrive under the pixel's VSG"),
    Crossing("fs_cold_hv", "fs", "high", "cold", None,
             "fast pfet with slow nfet, cold at high supply, where the nfet threshold is highest"),
    Crossing("sf_cold_lv", "sf", "low", "cold", None,
             "slow pfet with fast nfet, cold at low supply, the least room for Mcs, Mrs and the followers"),
    Crossing("sf_hot_lv", "sf", "low", "hot", "high",
             "slow pfet with fast nfet, hot with high MIM capacitors, the least pixel gm and gain"),
    Crossing("ss_hot_hv", "ss", "high", "hot", "high",
             "slow and hot at high supply with high MIM capacitors, ss_hot at the other end of the supply"),
)


# Reading

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CrossedError(f"missing file: {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossedError(f"{path}: {error}") from None


def load(config_path, root=REPO):
    config = read_toml(root / config_path)
    include = config.get("include")
    if not include:
        raise CrossedError(f"{config_path} includes no limits file")
    return config, read_toml(root / include)


def extremes(corners):
    if not corners:
        raise CrossedError("the limits file has no corners")
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    return ({"low": min(supplies), "high": max(supplies)},
            {"cold": min(temperatures), "hot": max(temperatures)})


def crossing_corners(locked, crossings=CROSSINGS):
    supply, temperature = extremes(locked)
    names = {corner["name"] for corner in locked}
    corners = []
    for crossing in crossings:
        if crossing.name in names:
            raise CrossedError(f"crossing {crossing.name} has the name of a locked corner")
        corner = {"name": crossing.name, "process": crossing.process,
                  "vdd": supply[crossing.supply], "temp": temperature[crossing.temperature]}
        if crossing.passives:
            corner["res"] = crossing.passives
            corner["cap"] = crossing.passives
        corners.append(corner)
    return corners


def bench_of(figure):
    return figure.split(".", 1)[0]


def select_rows(rows, benches=BENCHES):
    kept, notes = [], []
    for row in rows:
        if bench_of(row["figure"]) not in benches:
            continue
        if "corners" in row:
            notes.append(f"{row['name']} dropped: held at {', '.join(row['corners'])} only, "
                         "and a crossing is not the typical corner")
        elif "samples" in row:
            notes.append(f"{row['name']} dropped: a mismatch row of {row['samples']} samples")
        else:
            kept.append(dict(row))
    return kept, notes


def schematic_cells(cells):
    """The cell entries without their layouts, so that signoff simulates the schematics."""
    kept = []
    for cell in cells:
        entry = {key: value for key, value in cell.items() if key != "layout"}
        if set(entry) != {"name"}:
            kept.append(entry)
    return kept


def build(config, limits, crossings=CROSSINGS, benches=BENCHES, schematic=False):
    document = {}
    for key in ("kind", "kit"):
        if key not in limits:
            raise CrossedError(f"the limits file sets no {key}")
        document[key] = limits[key]
    if "models" in limits:
        document["models"] = limits["models"]
    for key in ("library", "spice"):
        if key in config:
            document[key] = config[key]
    if "cell" in config:
        cells = schematic_cells(config["cell"]) if schematic else config["cell"]
        if cells:
            document["cell"] = cells

    stanzas = {bench["name"]: bench for bench in config.get("bench", [])}
    missing = [name for name in benches if name not in stanzas]
    if missing:
        raise CrossedError(f"no bench stanza for {', '.join(missing)}")
    document["bench"] = [stanzas[name] for name in benches]
    document["corner"] = crossing_corners(limits.get("corner", []), crossings)

    rows, notes = select_rows(limits.get("spec", []) + config.get("spec", []), benches)
    if not rows:
        raise CrossedError("no rows on the crossed benches")
    document["spec"] = rows
    return document, notes


# TOML out

BARE_KEY = re.compile(r"^[A-Za-z0-9_-]+$")


def toml_key(key):
    return key if BARE_KEY.match(key) else json.dumps(key)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(k)} = {toml_value(v)}" for k, v in value.items()) + "}"
    raise CrossedError(f"cannot write {value!r} as TOML")


def toml_lines(table):
    return [f"{toml_key(key)} = {toml_value(value)}" for key, value in table.items()]


def dump(document, crossings=CROSSINGS, notes=(), command=COMMAND):
    lines = [f"# written by {command} from {CONFIG} and the limits file it includes", ""]
    reasons = {crossing.name: crossing.reason for crossing in crossings}
    scalars = {key: value for key, value in document.items() if not isinstance(value, (dict, list))}
    lines += toml_lines(scalars)
    for key, value in document.items():
        if isinstance(value, dict):
            lines += ["", f"[{toml_key(key)}]"] + toml_lines(value)
    for key, value in document.items():
        if not isinstance(value, list):
            continue
        for entry in value:
            lines.append("")
            if key == "corner" and entry["name"] in reasons:
                lines.append(f"# {reasons[entry['name']]}")
            lines.append(f"[[{toml_key(key)}]]")
            lines += toml_lines(entry)
    if notes:
        lines += [""] + [f"# {note}" for note in notes]
    return "\n".join(lines) + "\n"


def write_config(out, config_path=CONFIG, root=REPO, schematic=False):
    config, limits = load(config_path, root)
    document, notes = build(config, limits, schematic=schematic)
    command = f"{COMMAND} --schematic" if schematic else COMMAND
    text = dump(document, notes=notes, command=command)
    tomllib.loads(text)
    path = root / out / "crossed.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    for note in notes:
        print(f"note: {note}")
    return path, document


# Results

def load_report(run):
    path = run / "report.json"
    if not path.is_file():
        raise CrossedError(f"signoff wrote no report: {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CrossedError(f"{path}: {error}") from None


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise CrossedError(f"signoff wrote no figures: {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise CrossedError(f"{path} holds no figures")
    for row in rows:
        if row.get("value") in (None, ""):
            raise CrossedError(f"{path}: row {row.get('row')} at {row.get('where')} has no value")
    return rows


def limit_text(row):
    bounds = []
    if "min" in row:
        bounds.append(f">= {row['min']:g}")
    if "max" in row:
        bounds.append(f"<= {row['max']:g}")
    text = " and ".join(bounds)
    return f"{text} {row['unit']}" if "unit" in row else text


def met(row, value):
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def verdicts(report):
    try:
        items = report["checks"]["spec"]["items"]
        return {item["name"]: item["status"] for item in items}
    except (KeyError, TypeError):
        raise CrossedError("the report has no spec items") from None


def results(document, values, statuses):
    rows = {row["name"]: row for row in document["spec"]}
    corners = [corner["name"] for corner in document["corner"]]
    found, netlists = {}, {}
    for entry in values:
        name, where = entry["row"], entry["where"]
        if name not in rows:
            raise CrossedError(f"signoff reports row {name}, which the configuration lacks")
        corner = where.split("/", 1)[0]
        if corner not in corners:
            raise CrossedError(f"row {name} reported at {where}, which is no crossing")
        if (corner, name) in found:
            raise CrossedError(f"row {name} reported twice at {corner}")
        try:
            value = float(entry["value"])
        except ValueError:
            raise CrossedError(f"row {name} at {where}: value {entry['value']!r}") from None
        found[(corner, name)] = value
        netlists[(corner, name)] = entry.get("netlist") or "not stated"

    table = []
    for corner in corners:
        for name, row in rows.items():
            if (corner, name) not in found:
                raise CrossedError(f"no figure of row {name} at {corner}")
            value = found[(corner, name)]
            table.append({"crossing": corner, "bench": bench_of(row["figure"]),
                          "figure": row["figure"], "value": f"{value:.6g}", "netlist": netlists[(corner, name)],
                          "row": name, "limit": limit_text(row),
                          "status": "met" if met(row, value) else "missed"})

    # signoff's own verdict on each row must agree with the values it wrote
    for name, row in rows.items():
        if row.get("stretch"):
            continue
        if name not in statuses:
            raise CrossedError(f"signoff judged no row {name}")
        missed = any(line["row"] == name and line["status"] == "missed" for line in table)
        if missed != (statuses[name] != "pass"):
            raise CrossedError(f"row {name}: signoff says {statuses[name]}, its values say otherwise")
    return table


FIELDS = ("crossing", "bench", "figure", "value", "netlist", "row", "limit", "status")


def write_table(path, table, command):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by discas/crossed.py from signoff's figures: {command}\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(table)


# Running

def signoff(*arguments):
    command = ["signoff", *map(str, arguments)]
    print("$ " + " ".join(command), flush=True)
    try:
        return subprocess.run(command, cwd=REPO).returncode
    except FileNotFoundError:
        raise CrossedError("signoff is not on PATH") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--config-only", action="store_true",
                        help="write the configuration and validate it, run nothing")
    parser.add_argument("--table-only", action="store_true",
                        help="write the table from the last run, run nothing")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate every drawn cell from its schematic, for a layout that lags it")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    command = f"{COMMAND} --schematic" if args.schematic else COMMAND

    try:
        config_path, document = write_config(OUT, schematic=args.schematic)
        relative = config_path.relative_to(REPO)
        run = OUT / "run"
        if not args.table_only:
            if signoff("validate", relative) != 0:
                raise CrossedError(f"signoff validate refused {relative}")
            if args.config_only:
                return 0
            code = signoff("run", relative, "-j", args.jobs, "--out", run)
            if code not in (0, 1):
                raise CrossedError(f"signoff run stopped with exit code {code}")
        report = load_report(REPO / run)
        table = results(document, read_values(REPO / run), verdicts(report))
    except CrossedError as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 2

    write_table(REPO / TABLE, table, f"{command} (signoff run {relative} -j {args.jobs} --out {run})")
    missed = [line for line in table if line["status"] == "missed"]
    for line in missed:
        print(f"missed: {line['row']} at {line['crossing']}: {line['value']} against {line['limit']}")
    verdict = report.get("verdict", "no verdict in the report")
    print(f"crossed: {len(table)} figures, {len(missed)} missed; signoff: {verdict}")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
