import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from . import measure, spice
from .measure import MeasureError
from .spice import SimulationError

BENCHES = spice.ROOT / "benches"
FREF = 312.5e6
TARGETS = {10: 3.125e9, 12: 3.75e9}
WINDOW = (0.20, 0.35, 0.50)
TRIM_CODES = (0, 1, 127, 128, 129, 254, 255)
# Every carry of the binary trim, where a step is largest, measured at the higher frequency where a step is most degrees.
CARRY_CODES = (2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64)
OSCILLATOR = ["clk_i", "clk_q", "clk_ib", "clk_qb", "vring", "isupply", "icontrol"]


class Run:
    """One bench run at one corner: a folder, the corner's supply, and the CPU time spent."""

    def __init__(self, folder, vdd, corner):
        self.folder, self.vdd, self.corner, self.seconds = Path(folder), vdd, corner, {}

    def deck_log(self, name, params):
        start = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = spice.run(BENCHES / f"{name}.sp", self.folder, params)
        end = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.seconds[name] = self.seconds.get(name, 0) + end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime
        return log

    def deck(self, name, params, vectors, tag=None):
        log = self.deck_log(name, params)
        output = self.folder / f"{name}.txt"
        if tag:
            output = output.rename(self.folder / f"{name}_{tag}.txt")
        return measure.read_wrdata(output, vectors), log


# OSCILLATOR

def tuning(run):
    """Frequency of each band at the bottom, middle and top of the control window (Hz)."""
    table = {}
    for band in range(8):
        (t, waves), _ = run.deck("osc_tuning", {"band": band}, OSCILLATOR, f"band{band}")
        plateau = 5e-9
        row = []
        for k in range(3):
            keep = (t > k * plateau + 2e-9) & (t < (k + 1) * plateau)
            row.append(measure.frequency(measure.edges(t[keep], waves["clk_i"][keep], run.vdd / 2, "rise")))
        table[band] = row
    return table


def band_figures(table):
    """Overlap of each band with the next code's band, which the binary band search relies on (code 0 is the fastest)."""
    ranges = [(min(table[band]), max(table[band])) for band in sorted(table)]
    overlaps = []
    for (low_fast, high_fast), (low_slow, high_slow) in zip(ranges, ranges[1:]):
        overlaps.append(100 * (high_slow - low_fast) / min(high_fast - low_fast, high_slow - low_slow))
    return {"fmin_ghz": min(low for low, _ in ranges) / 1e9, "fmax_ghz": max(high for _, high in ranges) / 1e9,
            "overlap_pct": min(overlaps)}


def operating_point(table, target):
    """The band whose window centre lies nearest the target, and the control voltage that gives it."""
    inside = {band: row for band, row in table.items() if min(row) <= target <= max(row)}
    if not inside:
        raise MeasureError(f"no band reaches {target / 1e9:.3f} GHz")
    band = min(inside, key=lambda band: abs(inside[band][1] - target))
    row = inside[band]
    order = np.argsort(row)
    return band, float(np.interp(target, np.array(row)[order], np.array(WINDOW)[order]))


def trim(run, table, target):
    """Q-against-I phase at each trim code, in degrees of the output period, and the ring frequency."""
    band, vcontrol = operating_point(table, target)
    phases, frequencies, vring = {}, {}, None
    for code in sorted(TRIM_CODES + (CARRY_CODES if target == max(TARGETS.values()) else ())):
        params = {"band": band, "vlow": vcontrol, "vmid": vcontrol, "vhigh": vcontrol, "plateau": "2n", "code": code}
        (t, waves), _ = run.deck("osc_tuning", params, OSCILLATOR, f"trim{code}_{target / 1e6:.0f}")
        keep = t > 2.5e-9
        error = measure.iq_error_deg(t[keep], waves["clk_i"][keep], waves["clk_q"][keep], run.vdd / 2)
        phases[code] = (error.rising_deg + error.falling_deg) / 2
        frequencies[code] = measure.frequency(measure.edges(t[keep], waves["clk_i"][keep], run.vdd / 2, "rise"))
        if code == 128:
            vring = float(np.mean(waves["vring"][keep]))
    return trim_figures(phases, frequencies) | {"band": band, "vcontrol": vcontrol, "vring": vring}


def trim_figures(phases, frequencies):
    """Largest step between neighbouring codes that were measured, reach in the weaker direction, and ring pull."""
    steps = [abs(phases[code + 1] - phases[code]) for code in phases if code + 1 in phases]
    if (phases[255] - phases[128]) * (phases[0] - phases[128]) >= 0:
        raise MeasureError("the trim does not move Q in opposite directions from the middle code")
    reach = min(abs(phases[0] - phases[128]), abs(phases[255] - phases[128]))
    pull = (frequencies[255] - frequencies[0]) / frequencies[128] * 1e6
    return {"step": max(steps), "reach": reach, "pull_ppm": pull, "skew": phases[128]}


def tone(time, value, frequency, start):
    """Amplitude and mean of one sine tone over exactly one of its periods from start."""
    grid = np.linspace(start, start + 1 / frequency, 4001)[:-1]
    if grid[-1] > time[-1]:
        raise MeasureError("the run is shorter than one period of the tone")
    sample = np.interp(grid, time, value)
    angle = 2 * np.pi * frequency * (grid - start)
    return 2 * np.hypot(np.mean(sample * np.sin(angle)), np.mean(sample * np.cos(angle))), float(np.mean(sample))


def tail_rejection(run, table):
    """20 log10 of (dVDD/VDD) / (dI/I) for the tail current into the running ring, 5 mV at 20 MHz."""
    band, vcontrol = operating_point(table, TARGETS[12])
    settle, ripple = 6e-9, 20e6
    (t, waves), _ = run.deck("tail_rejection", {"band": band, "vcontrol": vcontrol, "settle": settle, "fripple": ripple},
                             ["itail", "vdd", "out0"])
    current, mean_current = tone(t, waves["itail"], ripple, settle)
    supply, mean_supply = tone(t, waves["vdd"], ripple, settle)
    if mean_current <= 0:
        raise MeasureError("the tail current does not flow into the ring")
    return 20 * np.log10((supply / mean_supply) / (current / mean_current))


def startup(run, table, latched):
    """Time from the start of the supply ramp (or from the latched state) to the first of a run of full-swing edges."""
    band, vcontrol = operating_point(table, TARGETS[12])
    stop = 8e-9
    (t, waves), _ = run.deck("osc_startup", {"band": band, "vcontrol": vcontrol, "latched": latched, "tstop": stop},
                             ["clk_i", "clk_q", "clk_ib", "clk_qb", "vring", "isupply"], f"latched{latched}")
    return start_time(t, waves["clk_i"], run.vdd)


def start_time(time, clock, vdd):
    """The first of the full-swing rising edges that run on steadily to the end; nan where the clock never starts."""
    clock = np.asarray(clock, dtype=float)
    if not np.all(np.isfinite(clock)) or len(clock) != len(time):
        raise MeasureError("the clock waveform is garbled")
    if clock.max() < 0.9 * vdd or clock.min() > 0.1 * vdd:
        return float("nan")
    rises = measure.edges(time, clock, vdd / 2, "rise", hysteresis=0.8 * vdd)
    if len(rises) < 6:
        return float("nan")
    final = np.median(np.diff(rises[-4:]))
    steady = np.abs(np.diff(rises) - final) < 0.1 * final
    first = len(steady)
    while first > 0 and steady[first - 1]:
        first -= 1
    return float(rises[first])


def detector(run, table):
    """Gain and ripple of the averaged XOR at 3.75 GHz, from trim codes 128 and 144."""
    band, vcontrol = operating_point(table, TARGETS[12])
    stop, outputs = 30e-9, {}
    for code in (128, 144):
        (t, waves), _ = run.deck("qpd_ripple", {"band": band, "vcontrol": vcontrol, "code": code, "tstop": stop},
                                 ["clk_i", "clk_q", "avg_x", "avg_xn"], f"code{code}")
        keep = t > stop - 10e-9
        difference = waves["avg_x"][keep] - waves["avg_xn"][keep]
        error = measure.iq_error_deg(t[keep], waves["clk_i"][keep], waves["clk_q"][keep], run.vdd / 2)
        outputs[code] = (float(np.mean(difference)), float(np.ptp(difference)), (error.rising_deg + error.falling_deg) / 2)
    return detector_figures(outputs[128], outputs[144])


def detector_figures(first, second):
    """Each of first and second is (mean output, peak-to-peak ripple, phase in degrees) at one trim code."""
    if first[2] == second[2]:
        raise MeasureError("the two trim codes give the same phase")
    gain = (second[0] - first[0]) / (second[2] - first[2])
    if gain == 0:
        raise MeasureError("the detector output does not move with the trim")
    return {"qpd_gain_mv_per_deg": gain * 1e3, "qpd_ripple_deg": first[1] / 2 / abs(gain)}


# MODEL INPUTS

def pump_current(run, table, target):
    """Up and down pump currents into the filter with the ring running at the target frequency (A)."""
    band, vcontrol = operating_point(table, target)
    start = 6e-9
    params = {"band": band, "vlow": vcontrol, "vmid": vcontrol, "vhigh": vcontrol, "plateau": "6n", "tpump": start}
    (t, waves), _ = run.deck("osc_tuning", params, OSCILLATOR, f"pump_{target / 1e6:.0f}")
    up = (t > start + 3e-9) & (t < start + 5e-9)
    down = (t > start + 9e-9) & (t < start + 11e-9)
    return pump_figures(float(np.mean(waves["icontrol"][up])), float(np.mean(waves["icontrol"][down])))


def pump_figures(up, down):
    """The bench source takes the up current (positive) and gives the down current (negative)."""
    if up <= 0 or down >= 0:
        raise MeasureError(f"pump currents of the wrong sign: up {up:.3g} A, down {down:.3g} A")
    return {"icp": (up - down) / 2, "mismatch_pct": 100 * (up + down) / ((up - down) / 2)}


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


def slope_at(row, vcontrol):
    """Local oscillator gain (Hz/V) of one band at a control voltage, from its three points."""
    segment = 0 if vcontrol <= WINDOW[1] else 1
    return (row[segment + 1] - row[segment]) / (WINDOW[segment + 1] - WINDOW[segment])


def tail_jitter(run, loop, vcontrol, vring):
    """Jitter from the tail current's noise alone, referred to the control voltage by .noise and shaped by the loop."""
    run.deck_log("tail_noise", {"vcontrol": vcontrol, "vringbias": vring})
    data = np.loadtxt(run.folder / "tail_noise.txt", ndmin=2)
    if data.shape[1] != 4:
        raise MeasureError("tail_noise.txt does not hold two noise spectra")
    from . import model

    return model.vco_jitter(loop, data[:, 0], data[:, 1], TARGETS[loop.ratio])


def loop_model(run, table, vring=None):
    """Phase margin and bandwidth of the sampled loop at both ratios, from this corner's block figures."""
    from . import model

    delays = path_delays(run)
    rscale, cscale = (float(os.environ.get(f"SIGNOFF_{name}") or spice.CORNERS[run.corner][name.lower()]) for name in ("RSCALE", "CSCALE"))
    resistance, c1, c2 = model.filter_values(spice.ROOT / "spice" / "lpf.spice", rscale, cscale)
    figures = {"divider_delay_ps": delays["divider_delay"] * 1e12, "pfd_delay_ps": delays["pfd_delay"] * 1e12}
    for ratio, target in TARGETS.items():
        band, vcontrol = operating_point(table, target)
        pump = pump_current(run, table, target)
        loop = model.Loop(icp=pump["icp"], kvco=slope_at(table[band], vcontrol), resistance=resistance,
                          c1=c1, c2=c2, ratio=ratio, fref=FREF,
                          delay=delays["divider_delay"] + delays["pfd_delay"])
        result = model.margins(loop)
        if ratio == 12 and vring is not None:
            figures["tail_jitter_ps"] = tail_jitter(run, loop, vcontrol, vring) * 1e12
        figures |= {f"icp_ua_n{ratio}": pump["icp"] * 1e6, f"pump_mismatch_pct_n{ratio}": pump["mismatch_pct"],
                    f"kvco_ghz_per_v_n{ratio}": loop.kvco / 1e9, f"phase_margin_deg_n{ratio}": result["phase_margin_deg"],
                    f"bandwidth_mhz_n{ratio}": result["bandwidth_hz"] / 1e6, f"crossover_mhz_n{ratio}": result["crossover_hz"] / 1e6}
    figures["phase_margin_deg"] = min(figures["phase_margin_deg_n10"], figures["phase_margin_deg_n12"])
    figures["bandwidth_mhz"] = max((figures["bandwidth_mhz_n10"], figures["bandwidth_mhz_n12"]), key=lambda value: abs(value - 20))
    return figures


# LOOP

def plot_tuning(path, table, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=90)
    for band in sorted(table):
        axes.plot(WINDOW, np.array(table[band]) / 1e9, "o-", markersize=3, label=f"band {band}")
    for target in TARGETS.values():
        axes.axhline(target / 1e9, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Oscillator tuning at {corner}, schematic", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_lock(path, t, waves, ref, fb, step_at, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    error = measure.edge_error(ref, fb, 1 / FREF)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=90)
    top.plot(t * 1e9, waves["vctrl"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(ref * 1e9, error * 1e12, ".", markersize=3)
    bottom.axvline(step_at * 1e9, color="grey", linewidth=0.6)
    bottom.set_ylabel("fb - ref edge (ps)")
    bottom.set_xlabel("time (ns)")
    top.set_title(f"Closed loop in transistors at {corner}, N = 12, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def loop(run, table, ratio=12, plot=None):
    band, vcontrol = operating_point(table, TARGETS[ratio])
    stop, step_at = 520e-9, 120e-9
    (t, waves), log = run.deck("loop", {"band": band, "vstart": vcontrol, "tstop": stop, "tstep": step_at},
                               ["ref", "fb", "vctrl", "isupply"])
    if t[-1] < 0.999 * stop:
        raise SimulationError(f"the loop run ended at {t[-1] * 1e9:.1f} ns of {stop * 1e9:.0f} ns")
    ref = measure.edges(t, waves["ref"], run.vdd / 2, "rise")
    fb = measure.edges(t, waves["fb"], run.vdd / 2, "rise", hysteresis=0.1 * run.vdd)
    error = measure.lock_error(ref, fb, 1 / FREF, last=16)
    tail = measure.edge_error(ref, fb, 1 / FREF)[-16:]
    if plot:
        plot_lock(plot, t, waves, ref, fb, step_at, run.corner)
    start = ref[-17]
    power = measure.average_power(t, waves["isupply"], run.vdd, start, ref[-1])
    return {"lock_error_ps": error * 1e12, "lock_drift_ps": float(np.mean(tail[:8]) - np.mean(tail[8:])) * 1e12,
            "power_mw": power * 1e3, "loop_band": band, "loop_vstart": vcontrol,
            "vctrl_final": float(np.interp(ref[-1], t, waves["vctrl"]))}


# DRIVER

def tuning_figures(table):
    figures = {}
    for band, row in table.items():
        for label, value in zip(("low", "mid", "high"), row):
            figures[f"band{band}_{label}_ghz"] = value / 1e9
    for band, row in table.items():
        figures[f"band{band}_kvco_ghz_per_v"] = (row[2] - row[0]) / (WINDOW[2] - WINDOW[0]) / 1e9
    return figures | band_figures(table)


def blocks(run, plot=None):
    table = tuning(run)
    if plot:
        plot_tuning(plot, table, run.corner)
    figures = tuning_figures(table)
    vring = None
    for ratio, target in TARGETS.items():
        result = trim(run, table, target)
        vring = result["vring"] if ratio == 12 else vring
        tag = f"{target / 1e9:.3f}".replace(".", "p")
        figures |= {f"trim_step_deg_{tag}": result["step"], f"trim_range_deg_{tag}": result["reach"],
                    f"trim_pull_ppm_{tag}": result["pull_ppm"], f"iq_skew_deg_{tag}": result["skew"]}
    figures["trim_step_deg"] = max(figures[key] for key in figures if key.startswith("trim_step_deg_"))
    figures["trim_range_deg"] = min(figures[key] for key in figures if key.startswith("trim_range_deg_"))
    figures["trim_pull_ppm"] = max(abs(figures[key]) for key in figures if key.startswith("trim_pull_ppm_"))
    figures["tail_rejection_db"] = tail_rejection(run, table)
    figures["startup_ramp_ns"] = startup(run, table, 0) * 1e9
    figures["startup_latched_ns"] = startup(run, table, 1) * 1e9
    times = (figures["startup_ramp_ns"], figures["startup_latched_ns"])
    figures["startup_ns"] = float("nan") if any(map(np.isnan, times)) else max(times)
    figures |= detector(run, table)
    figures |= loop_model(run, table, vring)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m quadrant.bench")
    parser.add_argument("bench", choices=("blocks", "loop"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--cwire", type=float)
    parser.add_argument("--folder")
    parser.add_argument("--plot", help="PNG of the tuning curves (blocks) or of the lock transient (loop)")
    args = parser.parse_args(argv)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spice.BUILD / "bench" / args.bench / args.corner)
    changes = {"cwire": args.cwire} if args.cwire else {}
    spice.prepare(folder, args.corner, header, netlist, **changes)
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.CORNERS[args.corner]["vdd"])
    run = Run(folder, vdd, args.corner)
    try:
        if args.bench == "blocks":
            figures = blocks(run, plot=args.plot)
        else:
            table = tuning(run)
            figures = tuning_figures(table) | loop(run, table, plot=args.plot)
    except (SimulationError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, seconds in run.seconds.items():
        figures[f"cpu_{name}_s"] = seconds
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
