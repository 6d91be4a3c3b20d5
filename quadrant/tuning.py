from .blocks import loop_figures
from .params import CoreFigures
from .paths import path_delays
from .pump import filter_of, pump
from .ring import ring_points, tuning, tuning_figures


def tuning_bench(run):
    """The band table and the sampled loop's margins from the ring, pump and path decks alone, the blocks bench's
    own decks in its own order. It is the short bench that the band-weights and filter faults rerun."""
    run.settle_bias()
    table = tuning(run)
    figures = tuning_figures(table)
    point = ring_points(run, table)[12]
    pumped = pump(run, point["vcontrol"], point["vring"])
    delays = path_delays(run)
    resistance, c1, c2 = filter_of(run)

    # Only the pump, the filter, the bands and the delays reach the margins; the detector and trim keep their
    # design values.
    core = CoreFigures(bands=table, icp=pumped["icp"], resistance=resistance, c1=c1, c2=c2,
                       divider_delay=delays["divider_delay"], pfd_delay=delays["pfd_delay"], vpreset=run.vdd / 2,
                       vhigh=run.vdd - 0.05, source=f"schematic, tuning bench at {run.corner}")
    return figures | loop_figures(core) | {"icp_ua": pumped["icp"] * 1e6}
