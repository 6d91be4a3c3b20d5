import resource
import sys

import numpy as np

from . import drift, jitter, logic, model, plots, supply, tail, thr
from .params import TARGETS, CoreFigures
from .paths import path_delays
from .pump import filter_of, pump
from .ring import ring_points, startup, tuning, tuning_figures
from .trim import CARRY_CODES, SLOW_CODES, TRIM_CODES, buffers, carry_figures, trim_figures


def blocks(run, plot=None):
    run.settle_bias()
    table = tuning(run)
    if plot:
        plots.plot_tuning(plot, {run.corner: table}, f"development run at {run.corner}")
    figures = tuning_figures(table)
    figures |= drift.drift(run, table)

    points = ring_points(run, table)
    figures["trim_pull_ppm"] = max(abs(points[ratio]["pull_ppm"]) for ratio in TARGETS)
    fast = buffers(run, points[12], TRIM_CODES + CARRY_CODES, detector=True)
    slow = buffers(run, points[10], SLOW_CODES)
    trims = {12: trim_figures(fast["phases"]), 10: trim_figures(slow["phases"])}
    tags = {ratio: f"{TARGETS[ratio] / 1e9:.3f}".replace(".", "p") for ratio in TARGETS}
    for ratio, result in trims.items():
        tag = tags[ratio]
        figures |= {f"trim_step_deg_{tag}": result["step"], f"trim_range_deg_{tag}": result["reach"],
                    f"iq_skew_deg_{tag}": result["skew"], f"trim_pull_ppm_{tag}": points[ratio]["pull_ppm"]}
    figures["trim_step_deg"] = max(result["step"] for result in trims.values())
    figures["trim_range_deg"] = min(result["reach"] for result in trims.values())
    figures |= carry_figures({tags[12]: fast["phases"], tags[10]: slow["phases"]})
    figures |= {name: fast[name] for name in ("qpd_gain_mv_per_deg", "qpd_ripple_deg", "qpd_offset_mv", "qpd_tau_ns")}
    threshold = thr.figures(thr.transfer(thr.simulate(run)))
    figures |= threshold
    figures["duty_i_pct_3p750"] = fast["duty_i_pct"]

    figures["tail_rejection_db"] = tail.tail_rejection(run, points[12])
    figures["startup_ramp_ns"] = startup(run, points[12], 0, table) * 1e9
    figures["startup_latched_ns"] = startup(run, points[12], 1, table) * 1e9
    times = (figures["startup_ramp_ns"], figures["startup_latched_ns"])
    figures["startup_ns"] = float("nan") if any(map(np.isnan, times)) else max(times)

    pumped = pump(run, points[12]["vcontrol"], points[12]["vring"])
    delays = path_delays(run)
    figures |= {"icp_ua": pumped["icp"] * 1e6, "pump_mismatch_pct": pumped["mismatch_pct"],
                "divider_delay_ps": delays["divider_delay"] * 1e12, "pfd_delay_ps": delays["pfd_delay"] * 1e12}
    core = core_figures(run, table, points[12], pumped, delays, trims[12], fast, threshold)
    core.save(run.folder / "core.json")
    figures |= loop_figures(core)
    tails = {}
    for ratio in TARGETS:
        tails[ratio] = tail.tail_noise(run, points[ratio]["vcontrol"], points[ratio]["vring"])
    figures["tail_jitter_ps"] = model.vco_jitter(model.loop_from_core(core, 12), *tails[12], TARGETS[12]) * 1e12
    figures["lock_time_us"] = lock_time(run, core) * 1e6

    # SUPPLY-INDUCED JITTER
    rejection, curves = supply.figures(run, core, points)
    figures |= rejection
    worse = rejection["supply_worst_ratio"]
    supply.save_curve(run.folder / "supply_jitter.json", curves[worse], run.corner, worse)

    # INTEGRATED JITTER
    estimate = jitter.estimate(run, core, points, {ratio: (frequency, density ** 2)
                                                   for ratio, (frequency, density) in tails.items()})
    jitter.save(estimate, run.folder / "jitter.json")
    figures |= jitter.figures(estimate)
    return figures


# MODEL

def core_figures(run, table, point, pumped, delays, trim, detector, threshold):
    """The corner's figures for the model and the plant, every one measured in this run but the detector's fast
    pole, which is the first RC section's design value."""
    resistance, c1, c2 = filter_of(run)
    scale = run.scale("rscale") * run.scale("cscale")
    return CoreFigures(bands=table, icp=pumped["icp"], resistance=resistance, c1=c1, c2=c2,
                       divider_delay=delays["divider_delay"], pfd_delay=delays["pfd_delay"], vpreset=run.vdd / 2,
                       vhigh=run.vdd - 0.05, pump_mismatch=-pumped["mismatch_pct"] / 100,
                       qpd_gain=detector["qpd_gain_mv_per_deg"] * 1e-3,
                       qpd_tau=(max(detector["qpd_tau_ns"] * 1e-9, 0.1e-9), 0.9e-9 * scale),
                       thr_step=threshold["thr_step_mv"] * 1e-3,
                       trim_step=trim["slope"], iq_skew=trim["skew"],
                       source=f"schematic, block bench at {run.corner}", extra={"vring": point["vring"]})


def loop_figures(core):
    """Phase margin and bandwidth of the sampled loop at both ratios."""
    figures = {}
    for ratio in TARGETS:
        loop = model.loop_from_core(core, ratio)
        result = model.margins(loop)
        figures |= {f"kvco_ghz_per_v_n{ratio}": loop.kvco / 1e9, f"phase_margin_deg_n{ratio}": result["phase_margin_deg"],
                    f"bandwidth_mhz_n{ratio}": result["bandwidth_hz"] / 1e6, f"crossover_mhz_n{ratio}": result["crossover_hz"] / 1e6}
    figures["phase_margin_deg"] = min(figures["phase_margin_deg_n10"], figures["phase_margin_deg_n12"])
    figures["bandwidth_mhz"] = max((figures["bandwidth_mhz_n10"], figures["bandwidth_mhz_n12"]), key=lambda value: abs(value - 20))
    return figures


def lock_time(run, core):
    """Reset to the locked pin, the RTL closed around the plant at this corner's figures, worse ratio (s)."""
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        return logic.lock_time(core, run.folder / "logic")
    except logic.LogicError as error:
        print(f"lock time: {error}", file=sys.stderr)
        return float("nan")
    finally:
        end = resource.getrusage(resource.RUSAGE_CHILDREN)
        run.seconds["logic"] = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime
