from . import model, spice
from .measure import MeasureError
from .run import node_values


# PUMP

def pump(run, vcontrol, vring):
    """Pump currents at the operating point from their operating points, and the idle bias of the tail and pump."""
    log = run.deck_log("pump", {"vcontrol": vcontrol, "vringbias": vring})
    values = node_values(log)
    missing = {"pump_up", "pump_down"} - set(values)
    if missing:
        raise MeasureError(f"the pump bench printed no {', '.join(sorted(missing))}")
    return pump_figures(values["pump_up"], values["pump_down"]) | {"bias": bias_voltages(values)}


def pump_figures(up, down):
    """The bench source takes the up current (positive) and gives the down current (negative)."""
    if up <= 0 or down >= 0:
        raise MeasureError(f"pump currents of the wrong sign: up {up:.3g} A, down {down:.3g} A")
    return {"icp": (up - down) / 2, "mismatch_pct": 100 * (up + down) / ((up - down) / 2)}


def bias_voltages(values):
    """Node voltages of the idle tail and pump, named as they sit in the analog core."""
    mapping = {"xv2ii.": "xq.xosc.xv2i.", "xcpi.": "xq.xcp."}
    found = {}
    for name, value in values.items():
        for prefix, target in mapping.items():
            if name.startswith(prefix) and "#" not in name:
                found[target + name[len(prefix):]] = value
    for name, target in (("ibiasi", "ibias"), ("itaili", "xq.itail"), ("vringi", "xq.xosc.vring")):
        if name in values:
            found[target] = values[name]
    if len(found) < 20 or "ibias" not in found:
        raise MeasureError(f"the pump bench gave {len(found)} bias voltages, too few to start the loop from")
    return found


# FILTER

def filter_of(run):
    return model.filter_values(spice.ROOT / "spice" / "lpf.spice", run.scale("rscale"), run.scale("cscale"))
