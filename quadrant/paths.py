import numpy as np

from . import measure
from .measure import MeasureError


def path_delays(run):
    """Divider clock to fb, and PFD input to its pump drive, at 3.75 GHz (s)."""
    (t, waves), _ = run.deck("path_delay", {}, ["divclk", "fb", "ref", "up", "dn"])
    keep = t > 3e-9
    t = t[keep]
    level = run.vdd / 2
    clock = measure.edges(t, waves["divclk"][keep], level, "rise")
    feedback = measure.edges(t, waves["fb"][keep], level, "rise")
    reference = measure.edges(t, waves["ref"][keep], level, "rise")
    up = measure.edges(t, waves["up"][keep], level, "rise")
    down = measure.edges(t, waves["dn"][keep], level, "rise")
    return {"divider_delay": following_delay(clock, feedback, 150e-12, before=True),
            "pfd_delay": np.mean([following_delay(reference, up, 150e-12), following_delay(feedback, down, 150e-12)])}


def loop_delays(time, waves, ref, fb, start, vdd):
    """Divider and PFD delays in lock, from the loop's own waveforms after start (s)."""
    keep = time > start
    level = vdd / 2
    clock = measure.edges(time[keep], waves["divclk"][keep], level, "rise")
    up = measure.edges(time[keep], waves["up"][keep], level, "rise")
    down = measure.edges(time[keep], waves["dn"][keep], level, "rise")
    ref, fb = ref[ref > start], fb[fb > start]
    return {"divider_delay": following_delay(clock, fb, 150e-12, before=True),
            "pfd_delay": np.mean([following_delay(ref, up, 150e-12), following_delay(fb, down, 150e-12)])}


def following_delay(causes, effects, window, before=False):
    """Mean delay from each cause to the effect that follows it within the window. With before, each effect is
    paired with the last cause ahead of it instead (a divider output follows one of many clock edges)."""
    causes, effects = np.asarray(causes), np.asarray(effects)
    delays = []
    if before:
        for effect in effects:
            ahead = causes[causes < effect]
            if len(ahead) and effect - ahead[-1] < window:
                delays.append(effect - ahead[-1])
    else:
        for cause in causes:
            after = effects[effects > cause]
            if len(after) and after[0] - cause < window:
                delays.append(after[0] - cause)
    if not delays:
        raise MeasureError("no effect follows its cause within the window")
    return float(np.mean(delays))
