import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from .plots import PlotError, read_printed

CONFIG = "signoff/quadrant.toml"
DOCUMENT = "doc/datasheet.md"
WIRE2X = "_wire2x"
UNITS = {"us": "µs", "deg": "°"}
# Rows whose about text names no source take it from their bench.
BENCH_SOURCES = {"loop": "model against schematic", "logic": "RTL in Icarus", "flow": "routed logic"}
FLOW_FIGURES = (("area_um2", "Area of the logic", "µm²"), ("cells", "Standard cells", ""),
                ("power_mw", "Power of the logic", "mW"), ("violations", "Routing violations", ""),
                ("setup_slack_ns", "Worst setup slack, slow and fast corners, 5 % derate", "ns"),
                ("hold_slack_ns", "Worst hold slack, slow and fast corners, 5 % derate", "ns"))
POWER_BLOCKS = (("power_osc_mw", "V2I, tail and ring"),
                ("power_buf_mw", "Output buffers, divider buffer and dummy restoring stages"),
                ("power_pump_mw", "Phase detector and charge pump"), ("power_div_mw", "Dividers"),
                ("power_cal_mw", "Quadrature and duty detectors, input selector and comparator"),
                ("power_bias_mw", "Bias input, 10 µA from the supply"))
DUTY_CORNERS = ("tt", "ss", "ff")
# Locked about texts that do not say which cases the figure covers
DESCRIPTIONS = {"Phase margin of the sampled loop, worst band and ratio":
                "Phase margin of the sampled loop at each corner's own operating point (the band whose window centre "
                "lies nearest the target), N = 10 and 12"}
DUTY_CODES_DOWN, DUTY_CODES_UP = 16, 15


class DatasheetError(ValueError):
    pass


# INPUTS

def load_rows(config, included=False):
    """Every [[spec]] row of a sign-off configuration and the files it includes, in order, by name. Rows of
    the configuration that includes the others are the project's own."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"can't read the configuration {config}: {error}") from None
    # includes are relative to the project's root, the folder above signoff/
    rows = {}
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        rows |= load_rows(config.resolve().parents[1] / name, included=True)
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row or not ("min" in row or "max" in row):
            raise DatasheetError(f"{config}: a [[spec]] row lacks a name, a figure or a limit")
        rows[row["name"]] = row | {"own": bool(includes) and not included}
    return rows


def load_report(path):
    """The verdict, each row's item (status, text, pending reason) and each row's worst figure."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing sign-off report: {path}")
    try:
        report = json.loads(path.read_text())
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        figures = {name.removeprefix("spec."): value for name, value in report["figures"].items()
                   if name.startswith("spec.")}
        verdict = report["verdict"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} is not a sign-off report: {error}") from None
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise DatasheetError(f"{path}: the figure of {name} is not a number ({value!r})")
    return {"verdict": verdict, "items": items, "figures": figures}


def load_values(path):
    """Each row's figure at each corner and wire load, from the run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing table of values: {path}")
    values = {}
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: {line['row']} at {line['where']} is not a number "
                                     f"({line['value']!r})") from None
            values.setdefault(line["row"], {})[line["where"]] = value
    return values


def load_flow(run):
    """The flow bench's printed figures, or None when the run holds no flow bench."""
    logs = sorted((Path(run) / "spec" / "flow").glob("*/command.log"))
    if not logs:
        return None
    try:
        return read_printed(logs[0])
    except PlotError as error:
        raise DatasheetError(str(error)) from None


def load_bench(run, bench, corner):
    """A bench's printed figures at one corner as drawn, or None when the run holds no such log."""
    log = Path(run) / "spec" / bench / corner / "command.log"
    if not log.is_file():
        return None
    try:
        return read_printed(log)
    except PlotError as error:
        raise DatasheetError(str(error)) from None


# JUDGEMENT

def margin(row, value):
    """Distance to the limit, positive when met. A row with both limits takes the nearer one."""
    if not math.isfinite(value):
        return float("nan")
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def worst(row, values):
    """(where, value, margin) of the corner with the least margin. A figure that is not a number is the worst."""
    if not values:
        raise DatasheetError(f"{row['name']}: no value to judge")
    judged = [(where, value, margin(row, value)) for where, value in values.items()]
    unmeasured = [entry for entry in judged if math.isnan(entry[2])]
    if unmeasured:
        return unmeasured[0]
    return min(judged, key=lambda entry: entry[2])


def source(row):
    found = re.search(r"\(([^()]*)\)\s*$", row.get("about", ""))
    if found:
        return found[1]
    bench = row["figure"].split(".")[0]
    if bench not in BENCH_SOURCES:
        raise DatasheetError(f"{row['name']}: the about text names no source and bench {bench} has none")
    return BENCH_SOURCES[bench]


def description(row):
    text = re.sub(r"\s*\([^()]*\)\s*$", "", row.get("about", row["name"])).strip()
    return DESCRIPTIONS.get(text, text)


def number(value):
    if not math.isfinite(value):
        return "not a number"
    text = f"{value:.3g}"
    return text.replace("-", "−") if value < 0 else text


def unit_of(row):
    unit = row.get("unit", "")
    return UNITS.get(unit, unit)


def limit_text(row):
    unit = unit_of(row)
    suffix = f" {unit}" if unit and unit != "°" else unit
    low, high = (f"{row[key]:g}".replace("-", "−") if key in row else None for key in ("min", "max"))
    if low and high:
        return f"{low} to {high}{suffix}"
    return f"at least {low}{suffix}" if low else f"at most {high}{suffix}"


def judge(row, report, values):
    """One row of one wire load: the worst figure with its corner, its margin and its status."""
    name = row["name"]
    item = report["items"].get(name)
    found = values.get(name, {})
    reported = report["figures"].get(name)
    if not found:
        if reported is not None:
            raise DatasheetError(f"{name}: the report holds a figure but the table of values holds none")
        return {"where": None, "value": None, "margin": None, "status": "not in this run",
                "pending": item.get("pending") if item else None}
    where, value, distance = worst(row, found)
    if reported is not None and math.isfinite(value) and not math.isclose(reported, value, rel_tol=1e-4,
                                                                           abs_tol=1e-9):
        raise DatasheetError(f"{name}: the report's figure {reported} is not the worst of the values ({value} at {where})")
    met = not math.isnan(distance) and distance >= 0
    if row.get("stretch"):
        status = "stretch, met" if met else "stretch, missed"
    elif item is not None and item.get("pending"):
        status = "unmet, pending" if not met or item["status"] != "pass" else "met, still pending"
    elif item is None:
        status = "met" if met else "missed"
    else:
        status = "met" if item["status"] == "pass" else "missed"
    if item is not None and not row.get("stretch") and (item["status"] == "pass") != met:
        raise DatasheetError(f"{name}: the report's status {item['status']} disagrees with the margin {distance}")
    return {"where": where, "value": value, "margin": distance, "status": status,
            "pending": item.get("pending") if item else None}


def figure_cell(row, result):
    if result["value"] is None:
        return "not in this run", ""
    unit = unit_of(row)
    suffix = f" {unit}" if unit and unit != "°" else unit
    corner = result["where"].split()[0]
    distance = f"{number(result['margin'])}{suffix}"
    return f"{number(result['value'])}{suffix} ({corner})", distance.replace("dBc", "dB")


def table(rows, report, values, label):
    """The figures table in Markdown, and the pending reasons below it."""
    lines = [f"Figures of the {label}, verdict {report['verdict']}. Each result is the worst over the corners "
             "with its corner, and a positive margin is met. Limits marked own are the project's rows, and the "
             "others are the specification's.", "",
             "| Figure | Limit | Result | Margin | Wire loads doubled | Margin | Source | Bench | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    pending = []
    for name, row in rows.items():
        if name.endswith(WIRE2X) and name.removesuffix(WIRE2X) in rows:
            continue
        twin = rows.get(name + WIRE2X)
        drawn = judge(row, report, values)
        doubled = judge(twin, report, values) if twin else None
        result, result_margin = figure_cell(row, drawn)
        twin_result, twin_margin = figure_cell(twin, doubled) if twin else ("none", "")
        status = drawn["status"]
        if doubled and doubled["status"] != status:
            status += f", doubled: {doubled['status']}"
        limit = limit_text(row) + (" (own)" if row["own"] else "")
        lines.append(f"| {description(row)} | {limit} | {result} | {result_margin} | {twin_result} | "
                     f"{twin_margin} | {source(row)} | {row['figure'].split('.')[0]} | {status} |")
        for judged, title in ((drawn, name), (doubled, twin["name"] if twin else None)):
            if judged and judged["pending"]:
                pending.append(f"- {title}: {judged['pending']}")
    if pending:
        lines += ["", "Rows on the pending list, with their reasons:", ""] + pending
    return lines


def flow_table(flow, label):
    lines = ["| Figure | Value | Unit |", "|---|---|---|"]
    for name, title, unit in FLOW_FIGURES:
        if flow is None or name not in flow:
            lines.append(f"| {title} | not in this run | {unit} |")
        else:
            lines.append(f"| {title} | {flow[name]:.5g} | {unit} |")
    where = "the flow bench of the " + label if flow is not None else f"the {label}, which holds no flow bench"
    return [f"From {where}.", ""] + lines


def power_table(loop, label):
    """Supply power of each block in lock at 3.75 GHz, tt, from the loop bench's supply monitors."""
    if loop is None:
        return [f"The {label} holds no loop bench at tt."]
    missing = [name for name, _ in POWER_BLOCKS + (("power_mw", ""),) if name not in loop]
    if missing:
        raise DatasheetError(f"the loop bench printed no {', '.join(missing)}")
    total = loop["power_mw"]
    lines = [f"From the loop bench of the {label}, tt, schematic.", "", "| Block | mW | Share |", "|---|---|---|"]
    for name, title in POWER_BLOCKS:
        lines.append(f"| {title} | {loop[name]:.3f} | {100 * loop[name] / total:.1f} % |")
    return lines + [f"| Total | {total:.3f} | |"]


def duty_table(benches, label):
    """The duty trim's step and reach at each corner, from the mismatch bench's steps between codes 16 and 24."""
    lines = [f"From the mismatch bench of the {label}, schematic, over the four outputs of the eight seeds. The reach "
             f"is {DUTY_CODES_DOWN} codes down and {DUTY_CODES_UP} codes up from code 16 at the smallest step.", "",
             "| Corner | Smallest step | Largest step | Reach down | Reach up |", "|---|---|---|---|---|"]
    for corner in DUTY_CORNERS:
        figures = benches.get(corner)
        if figures is None:
            lines.append(f"| {corner} | not in this run | | | |")
            continue
        if "duty_step_min_pct" not in figures or "duty_step_max_pct" not in figures:
            raise DatasheetError(f"the mismatch bench at {corner} printed no duty step")
        low, high = figures["duty_step_min_pct"], figures["duty_step_max_pct"]
        lines.append(f"| {corner} | {low:.3f} % | {high:.3f} % | {DUTY_CODES_DOWN * low:.2f} % | "
                     f"{DUTY_CODES_UP * low:.2f} % |")
    return lines


# DOCUMENT

def marker(block, end=False):
    if end:
        return f"<!-- end of the {block} block -->"
    return f"<!-- {block} block, generated by quadrant/datasheet.py (make datasheet) from a sign-off run; do not edit -->"


def replace_block(text, block, lines):
    begin, end = marker(block), marker(block, end=True)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"the document needs one pair of {block} markers")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def generate(run, label, config=CONFIG, document=DOCUMENT):
    run = Path(run)
    rows = load_rows(config)
    report = load_report(run / "report.json")
    values = load_values(run / "spec" / "values.csv")
    flow = load_flow(run)
    path = Path(document)
    if not path.is_file():
        raise DatasheetError(f"missing document: {path}")
    text = replace_block(path.read_text(), "figures", table(rows, report, values, label))
    text = replace_block(text, "flow", flow_table(flow, label))
    text = replace_block(text, "power", power_table(load_bench(run, "loop", "tt"), label))
    text = replace_block(text, "duty", duty_table({corner: load_bench(run, "mismatch", corner)
                                                   for corner in DUTY_CORNERS}, label))
    path.write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quadrant.datasheet")
    parser.add_argument("--run", default="build/signoff/quadrant", help="a sign-off run folder")
    parser.add_argument("--label", help="how the datasheet names the run")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--document", default=DOCUMENT)
    args = parser.parse_args(argv)
    try:
        generate(args.run, args.label or f"sign-off run {args.run}", args.config, args.document)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.document}: figures of {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
