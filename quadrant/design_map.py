import argparse
import json
import math
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np

from quadrant import measure, spice, tables

ROOT = spice.ROOT
ISF_DECK = ROOT / "benches" / "ring_isf.sp"
PLOT = ROOT / "doc" / "plots" / "design_map.png"
RESULT = ROOT / "build" / "tables" / "design_map.json"

BOLTZMANN = 1.380649e-23
NODES = 8
OFFSET = 1e6
VDD = 0.7
REJECTION_DB = 34.0  # tail rejection the supply estimate assumes

# CALIBRATION
# Two factors carry the ring's large-signal behaviour into the small-signal tables. They are
# fitted to one schematic run at tt (vco_tuning, main 160 fins, cross 60 fins, 0.9 mA, band 0),
# and the other runs in the design note check them.
CALIBRATION = {"fins": 160, "current": 0.9e-3, "frequency": 4.382e9, "vring": 0.349}
FIXED_LOAD = 1.9e-15    # restoring stage, two wire loads, band switches off, kick device
CROSS_RATIO = 68 / 184  # cross-coupled fins over main fins, set by the latch margin
UNIT = 5.1e-15          # band unit capacitance

# KICK BENCH
# These follow the sources of ring_isf.sp and must change with them.
KICK_CHARGE = 0.25e-15
KICK_START = 3e-9
KICK_SPACING = 1e-9
KICK_COUNT = 32
KICK_CENTRE = 6e-12     # middle of the 2 ps, 8 ps, 2 ps pulse
TRIP_VOLTAGE = 0.17
MAIN_FINS = 184
KICKED_BAND_UNITS = 3


class MapError(ValueError):
    pass


# ISF FROM CHARGE KICKS
def kick_phases(reference_edges, kicked_edges, kick_times, settle=2.5):
    """Phase (0..1 of a period) and phase step (rad, advance positive) of each kick."""
    reference = np.asarray(reference_edges, dtype=float)
    kicked = np.asarray(kicked_edges, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    period = measure.period(reference)
    if kicked.size < 2:
        raise MapError("kicked ring has too few edges")
    if kicks.size < 10:
        raise MapError(f"need at least 10 kicks, got {kicks.size}")

    # pair each kicked edge with the nearest reference edge
    index = np.clip(np.searchsorted(reference, kicked), 1, reference.size - 1)
    nearest = np.where(np.abs(reference[index] - kicked) < np.abs(reference[index - 1] - kicked), index, index - 1)
    delay = kicked - reference[nearest]
    if np.any(np.abs(delay) > period / 2):
        raise MapError("kicked ring drifted by half a period, kicks too strong")

    phases, steps = [], []
    for time in kicks:
        before = np.flatnonzero(kicked < time)
        after = np.flatnonzero(kicked > time + settle * period)
        last_reference = np.flatnonzero(reference <= time)
        if before.size == 0 or after.size == 0 or last_reference.size == 0:
            raise MapError(f"no edges around the kick at {time:.3e} s")
        steps.append(-2 * math.pi * (delay[after[0]] - delay[before[-1]]) / period)
        phases.append(((time - reference[last_reference[-1]]) / period) % 1.0)
    return np.array(phases), np.array(steps), period


def isf(phases, steps, charge, qmax, points=64):
    """ISF on a uniform phase grid, with its rms and mean."""
    phases, steps = np.asarray(phases, dtype=float), np.asarray(steps, dtype=float)
    if phases.size < 10 or phases.shape != steps.shape:
        raise MapError("need at least 10 kicks with one step each")
    if charge <= 0 or qmax <= 0:
        raise MapError("kick charge and qmax must be positive")
    if np.ptp(phases) < 0.5:
        raise MapError("kicks cover less than half a period")
    order = np.argsort(phases)
    grid = (np.arange(points) + 0.5) / points
    gamma = np.interp(grid, phases[order], steps[order] * qmax / charge, period=1.0)
    return grid, gamma, float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


def phase_noise(gamma_rms, noise_density, qmax, offset=OFFSET, nodes=NODES):
    """Thermal phase noise (dBc/Hz) of a ring of identical nodes, Hajimiri's ISF expression."""
    if gamma_rms <= 0 or noise_density <= 0 or qmax <= 0 or offset <= 0:
        raise MapError("phase noise inputs must be positive")
    value = nodes * gamma_rms ** 2 * noise_density / (2 * qmax ** 2 * (2 * math.pi * offset) ** 2)
    return 10 * math.log10(value)


def flicker_corner(density_low, density_high, low=1e6):
    """Corner frequency of A/f + B from two densities in A/sqrt(Hz), the first taken at `low`."""
    if density_low <= 0 or density_high <= 0:
        raise MapError("noise densities must be positive")
    excess = density_low ** 2 / density_high ** 2 - 1
    return max(excess, 0.0) * low


# RING MODEL
@dataclass
class Point:
    gm_id: float
    fins: int
    current: float
    vring: float
    frequency: float
    power: float
    node_capacitance: float
    phase_noise: float
    flicker_corner: float
    alpha: float
    ring_impedance: float
    df_di: float
    supply_sensitivity: float


class Ring:
    def __init__(self, corner="tt", output=tables.OUTPUT, calibration=None):
        load = lambda polarity, stack: tables.read_csv(tables.table_path(polarity, "slvt", stack, corner, output))
        self.main_n, self.main_p = load("n", 2), load("p", 2)
        self.cross_n, self.cross_p = load("n", 1), load("p", 1)
        self.temperature = spice.CORNERS[corner]["temp"] + 273.15
        self.current_factor, self.charge_factor = 1.0, 1.0
        self.calibrate(**(calibration or CALIBRATION))

    def calibrate(self, fins, current, frequency, vring):
        """Factors that make the model meet one simulated point (vring from the node, then f)."""
        grid = self.main_n["vgs"][(self.main_n["vgs"] > 0.08) & (self.main_n["vgs"] < 0.5)]
        levels = np.array([self.node(v, fins)["vring"] for v in grid])
        if not levels[0] < vring < levels[-1]:
            raise MapError(f"calibration vring {vring} V outside the table")
        vgs = float(np.interp(vring, levels, grid))
        self.current_factor = current / (NODES * self.node(vgs, fins)["current"])
        self.charge_factor = 1.0
        self.charge_factor = frequency / self.frequency(vgs, fins)[1]

    def _at(self, table, vgs, name):
        return float(np.interp(vgs, table["vgs"], table[name]))

    def _p_vgs(self, current):
        return float(np.interp(current, self.main_p["id"], self.main_p["vgs"]))

    def node(self, vgs, fins):
        """Trip-point quantities of one node with the main NMOS at vgs."""
        cross = CROSS_RATIO * fins
        current_n = fins * self._at(self.main_n, vgs, "id") + cross * self._at(self.cross_n, vgs, "id")
        vgs_p = self._p_vgs(self._at(self.main_n, vgs, "id"))
        capacitance = (fins * (self._at(self.main_n, vgs, "cgg") + self._at(self.main_p, vgs_p, "cgg")
                               + self._at(self.main_n, vgs, "cdd") + self._at(self.main_p, vgs_p, "cdd"))
                       + cross * (self._at(self.cross_n, vgs, "cgg") + self._at(self.cross_p, vgs_p, "cgg")
                                  + self._at(self.cross_n, vgs, "cdd") + self._at(self.cross_p, vgs_p, "cdd"))
                       + FIXED_LOAD)
        gm_id_n = self._at(self.main_n, vgs, "gm_id")
        gm_id_p = float(np.interp(vgs_p, self.main_p["vgs"], self.main_p["gm_id"]))
        return {"current": current_n, "vring": vgs + vgs_p, "capacitance": capacitance, "gm_id_n": gm_id_n,
                "gm_id_p": gm_id_p}

    def frequency(self, vgs, fins, band_units=0.0):
        node = self.node(vgs, fins)
        current = self.current_factor * NODES * node["current"]
        capacitance = node["capacitance"] + band_units * UNIT
        return current, self.charge_factor * current / (NODES * capacitance * node["vring"])

    def vgs_for_current(self, current, fins):
        grid = self.main_n["vgs"][(self.main_n["vgs"] > 0.08) & (self.main_n["vgs"] < 0.5)]
        currents = np.array([self.frequency(v, fins)[0] for v in grid])
        if not currents[0] < current < currents[-1]:
            raise MapError(f"ring current {current:.3e} A outside the table for {fins} fins")
        return float(np.interp(current, currents, grid))

    def point(self, gm_id, fins, isf_rms, isf_mean, gamma, corner_per_gm_id):
        vgs = tables.at_gm_id(self.main_n, gm_id, "vgs")
        node = self.node(vgs, fins)
        current, frequency = self.frequency(vgs, fins)
        low, high = (self.vgs_for_current(current * scale, fins) for scale in (0.99, 1.01))
        f_low, f_high = self.frequency(low, fins)[1], self.frequency(high, fins)[1]
        df_di = (f_high - f_low) / (0.02 * current)
        impedance = (self.node(high, fins)["vring"] - self.node(low, fins)["vring"]) / (0.02 * current)
        density = 4 * BOLTZMANN * self.temperature * gamma * (node["gm_id_n"] + node["gm_id_p"]) * node["current"]
        qmax = node["capacitance"] * node["vring"]
        alpha = df_di * current / frequency
        return Point(gm_id=gm_id, fins=fins, current=current, vring=node["vring"], frequency=frequency,
                     power=current * VDD, node_capacitance=node["capacitance"],
                     phase_noise=phase_noise(isf_rms, density, qmax),
                     flicker_corner=corner_per_gm_id * gm_id * (isf_mean / isf_rms) ** 2,
                     alpha=alpha, ring_impedance=impedance, df_di=df_di,
                     supply_sensitivity=alpha * frequency / (VDD * 10 ** (REJECTION_DB / 20)))


# SIMULATED SENSITIVITIES
def simulate_isf(corner="tt", folder=None):
    folder = spice.prepare(folder or spice.BUILD / "isf" / corner, corner)
    log = spice.run(ISF_DECK, folder)
    found = spice.values(log)
    needed = ("isf_done", "noise_n_1meg", "noise_n_10g", "noise_p_1meg", "noise_p_10g",
              "trip_current_n", "trip_current_p", "vring_avg")
    missing = [name for name in needed if name not in found]
    if missing:
        raise MapError(f"ring_isf printed no {', '.join(missing)}")
    time, waves = measure.read_wrdata(folder / "isf_edges.txt", ["r0", "r4", "k0", "k4"])
    reference = measure.edges(time, waves["r0"] - waves["r4"], 0.0, "rise", hysteresis=0.05)
    kicked = measure.edges(time, waves["k0"] - waves["k4"], 0.0, "rise", hysteresis=0.05)
    kicks = KICK_START + KICK_SPACING * np.arange(KICK_COUNT) + KICK_CENTRE
    kicks = kicks[kicks < time[-1] - 1e-9]
    phases, steps, period = kick_phases(reference[reference > 2e-9], kicked[kicked > 2e-9], kicks)
    return found, phases, steps, period


def build(corner="tt", fins_grid=None, gm_id_grid=None, output=tables.OUTPUT, simulated=None):
    found, phases, steps, period = simulated or simulate_isf(corner)
    ring = Ring(corner, output)
    node = ring.node(TRIP_VOLTAGE, MAIN_FINS)
    qmax = (node["capacitance"] + KICKED_BAND_UNITS * UNIT) * found["vring_avg"]
    grid, gamma_curve, isf_rms, isf_mean = isf(phases, steps, KICK_CHARGE, qmax)
    noise_n = found["noise_n_10g"] ** 2
    gm = (node["gm_id_n"]) * found["trip_current_n"]
    gamma = noise_n / (4 * BOLTZMANN * ring.temperature * gm)
    corner_n = flicker_corner(found["noise_n_1meg"], found["noise_n_10g"])
    corner_per_gm_id = corner_n / node["gm_id_n"]
    fins_grid = fins_grid or list(range(96, 353, 8))
    gm_id_grid = gm_id_grid or [float(value) for value in np.arange(24.0, 36.1, 0.5)]
    points = []
    for fins in fins_grid:
        for gm_id in gm_id_grid:
            try:
                points.append(ring.point(gm_id, fins, isf_rms, isf_mean, gamma, corner_per_gm_id))
            except (MapError, tables.TableError):
                continue
    return {"simulated": (found, phases.tolist(), steps.tolist(), period),
            "isf": {"phase": grid.tolist(), "gamma": gamma_curve.tolist(), "rms": isf_rms, "mean": isf_mean,
                    "period": period, "kicks": int(phases.size)},
            "noise": {"gamma": gamma, "flicker_corner_n": corner_n, **{k: found[k] for k in found}},
            "points": [asdict(point) for point in points]}


def choose(points, top=4.35e9, current=1.0e-3, current_tolerance=0.05):
    """Lowest phase noise among points near the target current whose band-0 frequency is within 5 % of top."""
    fits = [p for p in points if abs(p["current"] / current - 1) <= current_tolerance
            and abs(p["frequency"] / top - 1) <= 0.05]
    if not fits:
        raise MapError("no point of the map meets the current and frequency targets")
    return min(fits, key=lambda p: (p["phase_noise"], -p["gm_id"]))


def plot(result, chosen, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    points = result["points"]
    gm_id = sorted({p["gm_id"] for p in points})
    fins = sorted({p["fins"] for p in points})
    def surface(name, scale=1.0):
        grid = np.full((len(fins), len(gm_id)), np.nan)
        for p in points:
            grid[fins.index(p["fins"]), gm_id.index(p["gm_id"])] = p[name] * scale
        return grid
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.8), dpi=80)
    noise = axes[0].contourf(gm_id, fins, surface("phase_noise"), levels=12, cmap="viridis")
    figure.colorbar(noise, ax=axes[0], label="L(1 MHz) estimate, dBc/Hz")
    lines = axes[0].contour(gm_id, fins, surface("frequency", 1e-9), levels=[3.0, 4.35, 6.0], colors="w")
    axes[0].clabel(lines, fmt="%.2f GHz", fontsize=7)
    lines = axes[0].contour(gm_id, fins, surface("current", 1e3), levels=[0.5, 1.0, 2.0], colors="r", linestyles="--")
    axes[0].clabel(lines, fmt="%.1f mA", fontsize=7)
    axes[0].plot(chosen["gm_id"], chosen["fins"], "r*", markersize=12)
    axes[0].set_xlabel("gm/ID of the main NMOS at the trip point (1/V)")
    axes[0].set_ylabel("main fins per device")
    sensitivity = axes[1].contourf(gm_id, fins, surface("vring"), levels=12, cmap="magma")
    figure.colorbar(sensitivity, ax=axes[1], label="vring (V)")
    lines = axes[1].contour(gm_id, fins, surface("supply_sensitivity", 1e-6), levels=[60, 90, 120], colors="c")
    axes[1].clabel(lines, fmt="%.0f MHz/V", fontsize=7)
    axes[1].plot(chosen["gm_id"], chosen["fins"], "c*", markersize=12)
    axes[1].set_xlabel("gm/ID of the main NMOS at the trip point (1/V)")
    figure.suptitle("Ring design map at tt, band 0, model from device tables and simulated ISF", fontsize=9)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID design map of the ring")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    result = build(arguments.corner)
    chosen = choose(result["points"])
    result["chosen"] = chosen
    RESULT.parent.mkdir(parents=True, exist_ok=True)
    RESULT.write_text(json.dumps(result, indent=1))
    plot(result, chosen)
    for name, value in chosen.items():
        print(f"map_{name} = {value:.6g}")
    print(f"isf_rms = {result['isf']['rms']:.4g}")
    print(f"isf_mean = {result['isf']['mean']:.4g}")
    print(f"noise_gamma = {result['noise']['gamma']:.4g}")


if __name__ == "__main__":
    main()
