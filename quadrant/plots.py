import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import jitter, measure, supply
from .measure import MeasureError
from .params import FREF, LEAD_CYCLES, LOOP_VECTORS, PHASE_STEP, TARGETS, WINDOW

CORNERS = ("tt", "ss", "ff")
WIRE2X = "_cwire_3e-16"
EDGES = ("q_rise", "q_fall", "qb_rise", "qb_fall")
PINS = ("clk_i", "clk_q", "clk_ib", "clk_qb")
SEEDS = tuple(range(1, 9))
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}


class PlotError(ValueError):
    pass


# INPUTS

def folder(run, bench, corner, wire2x=False):
    return Path(run) / "spec" / bench / (corner + (WIRE2X if wire2x else ""))


def required(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing input: {path}")
    return path


def read_printed(path):
    """The 'name = value' lines that a bench printed into its command log."""
    figures = {}
    for line in required(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or " " in name.strip():
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise PlotError(f"{path}: {name.strip()} is not a number ({value.strip()})") from None
    if not figures:
        raise PlotError(f"{path} holds no printed figures")
    return figures


def read_bands(path):
    """Frequency (Hz) of each band at the three window voltages, from a blocks run's core.json."""
    try:
        bands = json.loads(required(path).read_text())["bands"]
        table = {int(band): [float(value) for value in row] for band, row in bands.items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise PlotError(f"{path} holds no band table: {error}") from None
    if sorted(table) != list(range(8)) or any(len(row) != len(WINDOW) for row in table.values()):
        raise PlotError(f"{path}: the band table needs bands 0 to 7 at {len(WINDOW)} control voltages")
    if not all(math.isfinite(value) and value > 0 for row in table.values() for value in row):
        raise PlotError(f"{path}: a band frequency is not a positive number")
    return table


def read_jitter(path):
    try:
        result = json.loads(required(path).read_text())
        result["ratios"] = {int(ratio): value for ratio, value in result["ratios"].items()}
        total = jitter.figures(result)["jitter_ps"]
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise PlotError(f"{path} holds no phase-noise estimate: {error}") from None
    if not math.isfinite(total):
        raise PlotError(f"{path}: the integrated jitter is not a number")
    return result, total


def worst_corner(totals):
    """The corner with the largest figure, the first of equals."""
    if not totals:
        raise PlotError("no corner to choose from")
    for corner, value in totals.items():
        if not math.isfinite(value):
            raise PlotError(f"the figure at {corner} is not a number")
    return max(totals, key=lambda corner: totals[corner])


def seed_figures(printed, source=""):
    """Each seed's I/Q error after trim (the edge error of largest magnitude, signed), its four untrimmed duties
    and its four duties after the duty calibration. A seed whose calibration failed has no error and no duty after
    trim (NaN)."""
    seeds = {}
    for seed in SEEDS:
        prefix = f"seed{seed}_"
        try:
            duties = [printed[f"{prefix}duty_{pin}_pct"] for pin in PINS]
            failed = printed[f"{prefix}cal_fail"]
            if failed:
                error = float("nan")
                calibrated = [float("nan")] * len(PINS)
            else:
                calibrated = [printed[f"{prefix}trimmed_duty_{pin}_pct"] for pin in PINS]
                edges = [printed[f"{prefix}trimmed_{edge}_deg"] for edge in EDGES]
                error = max(edges, key=abs)
                if not math.isclose(abs(error), printed[f"{prefix}iq_error_deg"], rel_tol=1e-4):
                    raise PlotError(f"{source}: seed {seed}'s edge errors do not give its printed I/Q error")
        except KeyError as error:
            raise PlotError(f"{source}: seed {seed} has no figure {error}") from None
        if not all(math.isfinite(value) for value in duties) or not (failed or all(map(math.isfinite, calibrated))):
            raise PlotError(f"{source}: a duty of seed {seed} is not a number")
        seeds[seed] = {"iq_error_deg": error, "duty_pct": duties, "calibrated_pct": calibrated}
    return seeds


def lock_transient(run, corner="tt"):
    where = folder(run, "loop", corner)
    printed = read_printed(where / "command.log")
    if "reference_start_ns" not in printed:
        raise PlotError(f"{where / 'command.log'} has no reference_start_ns")
    time, waves = measure.read_wrdata(required(where / "loop.txt"), LOOP_VECTORS)
    vdd = float(np.max(waves["ref"]))
    ref = measure.edges(time, waves["ref"], vdd / 2, "rise")
    fb = measure.edges(time, waves["fb"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    step_at = printed["reference_start_ns"] * 1e-9 + (LEAD_CYCLES - 0.5) / FREF
    return {"time": time, "vctrl": waves["vctrl"], "ref": ref, "error": measure.edge_error(ref, fb, 1 / FREF),
            "step_at": step_at, "source": where}


# PLOTS

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(figure, path, note):
    plt = _pyplot()
    figure.text(0.01, 0.01, note, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def plot_tuning(path, tables, label):
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(5.6, 4.0), dpi=80)
    for corner, table in tables.items():
        for band, row in sorted(table.items()):
            axes.plot(WINDOW, np.array(row) / 1e9, "o-", color=COLOURS.get(corner), markersize=2.5, linewidth=0.9,
                      label=corner if band == 0 else None)
            if corner == "tt":
                axes.annotate(str(band), (WINDOW[-1], row[-1] / 1e9), fontsize=6, xytext=(3, -2),
                              textcoords="offset points")
    for target in TARGETS.values():
        axes.axhline(target / 1e9, color="grey", linewidth=0.7, linestyle="--")
    for edge in (WINDOW[0], WINDOW[-1]):
        axes.axvline(edge, color="grey", linewidth=0.7, linestyle=":")
    axes.set_xlim(WINDOW[0] - 0.05, WINDOW[-1] + 0.05)
    axes.set_xlabel("vctrl (V), control window dotted")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title("Tuning curves of every band (0 fastest), schematic", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    _save(figure, path, f"{label}, blocks bench, core.json at " + ", ".join(tables))


def plot_lock(path, lock, label, corner="tt"):
    plt = _pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.6, 4.0), dpi=80)
    top.plot(lock["time"] * 1e9, lock["vctrl"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(lock["ref"] * 1e9, lock["error"] * 1e12, ".", markersize=3)
    bottom.axvline(lock["step_at"] * 1e9, color="grey", linewidth=0.6, linestyle="--")
    bottom.set_ylabel("fb - ref edge (ps)")
    bottom.set_xlabel(f"time (ns), {PHASE_STEP * 1e12:.0f} ps reference step dashed")
    top.set_title(f"Lock transient of the transistor loop at {corner}, N = 12, schematic", fontsize=9)
    _save(figure, path, f"{label}, loop bench, loop.txt at {corner}")


def plot_lock_comparison(path, t, waves, ref, fb, step_at, comparison, corner):
    plt = _pyplot()
    error = measure.edge_error(ref, fb, 1 / FREF)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=90)
    top.plot(t * 1e9, waves["vctrl"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(ref * 1e9, error * 1e12, ".", markersize=3, label="transistors")
    begin = comparison["begin"]
    bottom.plot(ref[begin:begin + len(comparison["expected"])] * 1e9, comparison["expected"] * 1e12, linewidth=0.8,
                label="model, with the static offset and the start's residual")
    bottom.axvline(step_at * 1e9, color="grey", linewidth=0.6)
    bottom.set_ylabel("fb - ref edge (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7)
    top.set_title(f"Closed loop in transistors at {corner}, N = 12, {PHASE_STEP * 1e12:.0f} ps reference step, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_mismatch(path, seeds, label):
    """seeds maps a case name ('tt', 'ss wire loads doubled', ...) to seed_figures()."""
    plt = _pyplot()
    figure, (left, right, after) = plt.subplots(1, 3, figsize=(9.0, 3.6), dpi=80)
    for index, (case, figures) in enumerate(seeds.items()):
        corner, doubled = case.split()[0], "doubled" in case
        shift = (index - (len(seeds) - 1) / 2) * 0.07
        style = dict(color=COLOURS.get(corner), markersize=4, linestyle="none",
                     markerfacecolor="none" if doubled else COLOURS.get(corner))
        numbers = np.array(list(figures))
        left.plot(numbers + shift, [figures[seed]["iq_error_deg"] for seed in figures], "o", label=case, **style)
        for pin, marker in zip(range(len(PINS)), "o^sv"):
            right.plot(numbers + shift, [figures[seed]["duty_pct"][pin] for seed in figures], marker,
                       label=PINS[pin] if index == 0 else None, **(style | {"markersize": 3}))
            after.plot(numbers + shift, [figures[seed]["calibrated_pct"][pin] for seed in figures], marker,
                       **(style | {"markersize": 3}))
    for axes, limits in ((left, (-2, 2)), (right, (48, 52)), (after, (49.5, 50.5))):
        for limit in limits:
            axes.axhline(limit, color="grey", linewidth=0.7, linestyle="--")
    # the calibrated duty's aim, 0.2 % inside each limit of its row
    for aim in (49.7, 50.3):
        after.axhline(aim, color="grey", linewidth=0.7, linestyle=":")
        axes.set_xlabel("seed")
        axes.set_xticks(SEEDS)
    left.set_ylabel("worst edge error after trim (deg)")
    left.set_title("I/Q error after trim", fontsize=9)
    right.set_ylabel("untrimmed duty (%)")
    right.set_title("Duty of each pin, untrimmed", fontsize=9)
    after.set_ylabel("calibrated duty (%)")
    after.set_title("Duty of each pin after calibration", fontsize=9)
    left.legend(fontsize=6)
    right.legend(fontsize=6, ncol=2)
    figure.suptitle("Mismatch over 8 fixed seeds, schematic (hollow: wire loads doubled)", fontsize=9)
    _save(figure, path, f"{label}, mismatch bench, command.log at " + ", ".join(seeds))


# DRIVER

def make_plots(run, output, label):
    run, output = Path(run), Path(output)
    if not run.is_dir():
        raise PlotError(f"missing sign-off run folder: {run}")

    # gather every input first, so that a missing one leaves no partial set
    tables = {corner: read_bands(folder(run, "blocks", corner) / "core.json") for corner in CORNERS}
    lock = lock_transient(run)
    noise = {corner: read_jitter(folder(run, "blocks", corner) / "jitter.json") for corner in CORNERS}
    noisiest = worst_corner({corner: total for corner, (_, total) in noise.items()})
    curves = {corner: supply.load_curve(required(folder(run, "blocks", corner) / "supply_jitter.json"))
              for corner in CORNERS}
    rippled = worst_corner({corner: float(np.max(curve["total_ps"])) for corner, curve in curves.items()})
    seeds = {}
    for corner in CORNERS:
        for doubled in (False, True):
            log = folder(run, "mismatch", corner, doubled) / "command.log"
            seeds[corner + (" wire loads doubled" if doubled else "")] = seed_figures(read_printed(log), log)

    output.mkdir(parents=True, exist_ok=True)
    made = []
    plot_tuning(output / "signoff_tuning.png", tables, label)
    plot_lock(output / "signoff_lock_tt.png", lock, label)
    for name, corner in (("tt", "tt"), ("worst", noisiest)):
        path = output / f"signoff_phase_noise_{name}.png"
        jitter.plot(noise[corner][0], path, run=f"{label}, blocks bench, jitter.json at {corner}")
        made.append(path)
    shown = ["tt"] + ([rippled] if rippled != "tt" else [])
    supply.plot(output / "signoff_supply_jitter.png", [curves[corner] for corner in shown],
                [f"{label}, blocks bench, supply_jitter.json at {' and '.join(shown)}"])
    plot_mismatch(output / "signoff_mismatch.png", seeds, label)
    made += [output / name for name in ("signoff_tuning.png", "signoff_lock_tt.png", "signoff_supply_jitter.png",
                                        "signoff_mismatch.png")]
    return {"paths": made, "noisiest": noisiest, "rippled": rippled}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quadrant.plots")
    parser.add_argument("--run", default="build/signoff/quadrant", help="a sign-off run folder")
    parser.add_argument("--label", help="how the plots name the run")
    parser.add_argument("--output", default="doc/plots")
    args = parser.parse_args(argv)
    try:
        result = make_plots(args.run, args.output, args.label or f"sign-off run {args.run}")
    except (PlotError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in result["paths"]:
        print(f"{path}: {path.stat().st_size / 1e3:.0f} kB")
    print(f"most jitter at {result['noisiest']}, most supply-induced jitter at {result['rippled']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
