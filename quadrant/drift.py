import argparse
import itertools
import re
import shutil
import sys

import numpy as np

from .measure import MeasureError
from .params import TARGETS, WINDOW
from .ring import tuning
from .run import Run, prepared
from .spice import SimulationError

ENDS = (-40, 125)                   # C, the specification's temperature range
LOCK_WINDOW = 64                    # reference cycles a band-search count, LOCKCFG's default


# HEADER AT ANOTHER TEMPERATURE

def header_at(text, temperature):
    """The corner's header with its one .temp line set to the given temperature."""
    lines = re.findall(r"(?im)^\s*\.temp\b.*$", text)
    if len(lines) != 1 or not re.fullmatch(r"(?i)\s*\.temp\s+[-+]?[\d.]+(?:e[-+]?\d+)?\s*", lines[0]):
        raise MeasureError(f"the corner's header holds {len(lines)} .temp lines, not one that can be set")
    return re.sub(r"(?im)^\s*\.temp\b.*$", f".temp {temperature:g}", text)


def corner_temperature(text):
    match = re.search(r"(?im)^\s*\.temp\s+([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", text)
    if not match:
        raise MeasureError("the corner's header holds no .temp line")
    return float(match[1])


def tuning_at(run, temperature):
    """The band table of the corner's process, supply and passives at another temperature, in a folder of its own
    whose I0 gate is settled at that temperature. Its decks' CPU time counts in the run under a _TEMP suffix."""
    tag = f"{'m' if temperature < 0 else ''}{abs(temperature):g}c"
    folder = run.folder / f"temp_{tag}"
    folder.mkdir(exist_ok=True)
    (folder / "header.spice").write_text(header_at((run.folder / "header.spice").read_text(), temperature))
    for name in ("cells.spice", ".spiceinit"):
        shutil.copyfile(run.folder / name, folder / name)
    other = Run(folder, run.vdd, run.corner)
    try:
        other.settle_bias()
        return tuning(other)
    finally:
        for name, seconds in other.seconds.items():
            run.seconds[f"{name}_{tag}"] = run.seconds.get(f"{name}_{tag}", 0) + seconds


def end_tables(run, table):
    """The band table at both ends of the temperature range, the corner's own table at the end where it stands."""
    own = corner_temperature((run.folder / "header.spice").read_text())
    return {end: table if abs(end - own) < 0.01 else tuning_at(run, end) for end in ENDS}


# BAND SEARCH

def band_search(rate, window=LOCK_WINDOW, rounding=None):
    """The band that the logic's search keeps, for the ideal count rate(band) of feedback edges a window of
    reference cycles. Each count is that rate rounded down or up, as the phase of the feedback clock in the
    window gives it; rounding lists the choice (0 down, 1 up) of each count in order, all down unless given."""
    choices = iter(rounding or itertools.repeat(0))

    def count(band):
        return int(np.floor(rate(band))) + next(choices)

    result = 0
    for bit in (2, 1, 0):
        probe = result | (1 << bit)
        if count(probe) >= window:
            result = probe
    if result == 7:
        count(7)
        return 7
    first = abs(count(result) - window)
    second = abs(count(result + 1) - window)
    return result + 1 if second < first else result


def search_bands(row_at_preset, target, window=LOCK_WINDOW):
    """Every band that the search can keep when each count may fall one edge either way, from each band's
    frequency with the loop open at preset (band code 0 the fastest)."""
    if sorted(row_at_preset) != list(range(8)):
        raise MeasureError("the band search needs the frequency of bands 0 to 7")
    values = [row_at_preset[band] for band in range(8)]
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise MeasureError("band frequencies at preset must be positive")
    rate = lambda band: window * row_at_preset[band] / target
    return sorted({band_search(rate, window, rounding) for rounding in itertools.product((0, 1), repeat=5)})


def frequency_at(row, vcontrol):
    """A band's frequency between the window points, piecewise linear as the loop model takes it."""
    if len(row) != len(WINDOW) or not WINDOW[0] <= vcontrol <= WINDOW[-1]:
        raise MeasureError(f"no frequency at {vcontrol:.3f} V from {len(row)} window points")
    if not all(np.isfinite(value) for value in row):
        raise MeasureError("a band's tuning holds a value that is not a number")
    return float(np.interp(vcontrol, WINDOW, row))


# MARGIN

def window_margin(row, target):
    """How far the target lies inside the band's frequencies across the control window, in % of the target;
    negative when it lies outside."""
    if len(row) != len(WINDOW) or not all(np.isfinite(value) and value > 0 for value in row):
        raise MeasureError("a band's window needs a positive frequency at each window point")
    low, high = min(row), max(row)
    return 100 * min(high - target, target - low) / target


def drift_margins(tables, vpreset, targets=TARGETS):
    """For each ratio and each direction, the worst window margin at one temperature end of every band that the
    search can choose at the other: {ratio: {(chosen at, held at): (bands, margin %)}}."""
    if sorted(tables) != sorted(ENDS):
        raise MeasureError(f"the drift needs band tables at {ENDS[0]} and {ENDS[1]} C")
    result = {}
    for ratio, target in targets.items():
        result[ratio] = {}
        for chosen, held in itertools.permutations(ENDS):
            presets = {band: frequency_at(row, vpreset) for band, row in tables[chosen].items()}
            bands = search_bands(presets, target)
            margin = min(window_margin(tables[held][band], target) for band in bands)
            result[ratio][(chosen, held)] = (bands, margin)
    return result


def ratio_tag(ratio):
    return f"{TARGETS[ratio] / 1e9:.3f}".replace(".", "p")


def drift_figures(margins):
    """Each direction's margin, the worse direction of each ratio, and the worst of all (%)."""
    figures = {}
    for ratio, directions in margins.items():
        for (chosen, held), (_, margin) in directions.items():
            direction = "cold_to_hot" if chosen < held else "hot_to_cold"
            figures[f"drift_margin_pct_{ratio_tag(ratio)}_{direction}"] = margin
        figures[f"drift_margin_pct_{ratio_tag(ratio)}"] = min(margin for _, margin in directions.values())
    figures["drift_margin_pct"] = min(figures[f"drift_margin_pct_{ratio_tag(ratio)}"] for ratio in margins)
    return figures


def drift(run, table):
    """The drift figures of the corner, from its own band table and the tuning decks at the other end."""
    return drift_figures(drift_margins(end_tables(run, table), run.vdd / 2))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quadrant.drift",
                                     description="Band tables at both temperature ends of one corner, and the drift margins.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cwire", type=float)
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    run = Run(*prepared(args, "drift"), args.corner)
    try:
        tables = {end: tuning_at(run, end) for end in ENDS}
        margins = drift_margins(tables, run.vdd / 2)
    except (SimulationError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for end, table in tables.items():
        for band, row in table.items():
            print(f"{end:>4} C band {band}: " + ", ".join(f"{value / 1e9:.4f}" for value in row) + " GHz")
    for ratio, directions in margins.items():
        for (chosen, held), (bands, margin) in directions.items():
            print(f"{TARGETS[ratio] / 1e9:.3f} GHz, chosen at {chosen} C, held at {held} C: bands {bands}, margin {margin:.2f} %")
    figures = drift_figures(margins) | {f"cpu_{name}_s": value for name, value in run.seconds.items()}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
