import itertools
import math
import re
import shutil

import numpy as np

from .measure import MeasureError
from .params import TARGETS, WINDOW
from .ring import tuning
from .run import Run

ENDS = (-40.0, 125.0)           # degC, the specification's temperature range
COUNT_CYCLES = 64               # reference cycles in one count of the band search
TEMPERATURE = re.compile(r"(?im)^[ \t]*\.temp[ \t]+(\S+)[ \t]*$")


# TEMPERATURE ENDS

def header_temperature(text):
    """The temperature of a deck header, which must carry exactly one .temp line."""
    found = TEMPERATURE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"the header carries {len(found)} .temp lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"the header's temperature {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError("the header's temperature is not finite")
    return value


def end_label(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"p{temperature:g}"


def run_at(run, temperature):
    """A run in a folder of its own whose header is the corner's with only the temperature changed. Its decks
    count their CPU in the corner's run, under their names with the end's label."""
    header = (run.folder / "header.spice").read_text()
    header_temperature(header)
    label = end_label(temperature)
    folder = run.folder / f"temp_{label}"
    folder.mkdir(exist_ok=True)
    (folder / "header.spice").write_text(TEMPERATURE.sub(f".temp {temperature:g}", header))
    for name in ("cells.spice", ".spiceinit"):
        shutil.copy(run.folder / name, folder / name)
    other = Run(folder, run.vdd, run.corner)
    other.seconds, other.suffix = run.seconds, f"_{label}"
    return other


def end_tables(run, table=None):
    """The band table at both temperature ends, with the corner's own table standing in for the end that the
    corner's header already sits at."""
    own = header_temperature((run.folder / "header.spice").read_text())
    tables = {}
    for temperature in ENDS:
        if table is not None and own == temperature:
            tables[temperature] = table
            continue
        other = run_at(run, temperature)
        other.settle_bias()
        tables[temperature] = tuning(other)
    return tables


# BAND CHOICE

def checked_table(table):
    if sorted(table) != list(range(8)):
        raise MeasureError("the band table needs bands 0 to 7")
    rows = {}
    for band, row in table.items():
        row = np.asarray(row, dtype=float)
        if row.shape != (len(WINDOW),) or not np.all(np.isfinite(row)) or np.any(row <= 0):
            raise MeasureError(f"band {band} is missing a window point or is garbled")
        rows[band] = row
    return rows


def preset_frequency(row, vpreset):
    """The band's frequency at the preset control voltage, piecewise linear through the window points."""
    if not WINDOW[0] <= vpreset <= WINDOW[-1]:
        raise MeasureError(f"the preset voltage {vpreset:.3f} V lies outside the control window")
    return float(np.interp(vpreset, WINDOW, row))


def readings(count):
    """Every whole count within one edge of the exact one."""
    return sorted({value for value in (math.floor(count) - 1, math.floor(count), math.ceil(count), math.ceil(count) + 1)
                   if abs(value - count) <= 1})


def chosen_bands(table, target, vpreset):
    """Every band that the band search can keep with the loop open at vpreset when each count may read one edge
    off: the bisection keeps a trial band that counts at least the window, then the kept band and the next slower
    one are counted again and the slower one is kept only if its error is strictly smaller."""
    rows = checked_table(table)
    counts = {band: COUNT_CYCLES * preset_frequency(row, vpreset) / target for band, row in rows.items()}
    chosen = set()

    def bisect(result, bit):
        probe = result | (1 << bit)
        for value in readings(counts[probe]):
            kept = probe if value >= COUNT_CYCLES else result
            if bit:
                bisect(kept, bit - 1)
            elif kept == 7:
                chosen.add(7)
            else:
                for first, second in itertools.product(readings(counts[kept]), readings(counts[kept + 1])):
                    nearer = abs(second - COUNT_CYCLES) < abs(first - COUNT_CYCLES)
                    chosen.add(kept + 1 if nearer else kept)

    bisect(0, 2)
    return sorted(chosen)


# MARGIN

def window_margin(row, target):
    """How far the target lies inside the band's control window, in percent of the target; negative outside it."""
    row = np.asarray(row, dtype=float)
    return 100 * min(row.max() - target, target - row.min()) / target


def drift_figures(tables, vpresets):
    """The band chosen at one temperature end, judged at the other, for both ratios and both directions.
    vpresets holds the preset control voltage at each end."""
    if sorted(tables) != sorted(ENDS) or sorted(vpresets) != sorted(ENDS):
        raise MeasureError("the drift needs the band table and the preset voltage at both temperature ends")
    figures = {}
    for start, end in itertools.permutations(ENDS):
        rows = checked_table(tables[end])
        for ratio, target in TARGETS.items():
            tag = f"{end_label(start)}_{target / 1e9:.3f}".replace(".", "p")
            bands = chosen_bands(tables[start], target, vpresets[start])
            margins = [window_margin(rows[band], target) for band in bands]
            worst = int(np.argmin(margins))
            figures[f"drift_band_{tag}"] = bands[worst]
            figures[f"drift_margin_pct_{tag}"] = margins[worst]
    figures["drift_margin_pct"] = min(value for name, value in figures.items() if name.startswith("drift_margin_pct_"))
    return figures


def drift(run, table=None):
    tables = end_tables(run, table)
    return drift_figures(tables, {temperature: run.vdd / 2 for temperature in ENDS})

