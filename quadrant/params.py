import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

WINDOW = (0.20, 0.35, 0.50)
FREF = 312.5e6
TARGETS = {10: 3.125e9, 12: 3.75e9}

# LOOP BENCH
LEAD_CYCLES = 6
PHASE_STEP = 25e-12
LOOP_VECTORS = ["ref", "fb", "vctrl", "isupply", "divclk", "up", "dn", "pgate0", "iosc", "ibuf", "ipump", "idiv", "ical", "clk_i"]


class ParameterError(ValueError):
    pass


@dataclass
class CoreFigures:
    """The analog core at one corner, as the loop model and the plant for the logic see it.

    Band code 0 is the fastest. Each band holds the ring frequency (Hz) at the three WINDOW control voltages.
    trim_step is the change of the Q-against-I phase per trim code (degrees, signed), iq_skew that phase's
    departure from 90 degrees at code 128, and qpd_gain the detector's differential output per degree of it.
    thr_step is the threshold DAC's shift of that output per code, which tracking searches with Q held.
    duty_step is the change of an output's duty per duty code, as a share of the period.
    """

    bands: dict
    icp: float                      # A, pump current at the operating point
    resistance: float               # ohm
    c1: float                       # F, in series with the resistor
    c2: float                       # F, across vctrl
    divider_delay: float            # s, ring edge to fb
    pfd_delay: float                # s, PFD input to pump switch
    vpreset: float                  # V, vctrl under preset
    vlow: float = 0.05              # V, lowest vctrl the pump can reach
    vhigh: float = 0.65             # V, highest vctrl the pump can reach
    preset_resistance: float = 500.0  # ohm, Thevenin resistance of the preset divider
    pump_mismatch: float = 0.0      # (down - up) / up
    qpd_gain: float = 8.0e-3        # V per degree
    qpd_tau: tuple = (2.0e-9, 1.8e-9)  # s, the detector's two RC sections
    thr_step: float = 0.99e-3       # V at the comparator per threshold code, zero at code 32
    trim_step: float = 0.2          # degrees per code
    iq_skew: float = 0.0            # degrees at code 128
    duty_step: float = 0.0020       # share of a period per duty code
    fref: float = FREF
    source: str = "design"
    extra: dict = field(default_factory=dict)

    def __post_init__(self):
        self.bands = {int(band): tuple(float(value) for value in row) for band, row in self.bands.items()}
        self.qpd_tau = tuple(float(value) for value in self.qpd_tau)
        if sorted(self.bands) != list(range(8)) or any(len(row) != 3 for row in self.bands.values()):
            raise ParameterError("the band table needs bands 0 to 7, each at the three window voltages")
        for name in ("icp", "resistance", "c1", "c2", "fref", "preset_resistance", "qpd_gain", "duty_step", "thr_step"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ParameterError(f"{name} must be positive, not {value}")
        if not all(np.isfinite(value) and value > 0 for row in self.bands.values() for value in row):
            raise ParameterError("band frequencies must be positive")
        if self.divider_delay < 0 or self.pfd_delay < 0 or not 0 < self.vlow < self.vpreset < self.vhigh:
            raise ParameterError("delays must not be negative, and vlow < vpreset < vhigh")
        if self.trim_step == 0 or len(self.qpd_tau) != 2 or min(self.qpd_tau) <= 0:
            raise ParameterError("the trim step must not be zero, and the detector needs two positive time constants")

    # OSCILLATOR

    def frequency(self, band, vctrl):
        """Ring frequency (Hz), piecewise linear through the window points and extended by the end segments."""
        row = self.bands[band]
        if vctrl <= WINDOW[1]:
            slope = (row[1] - row[0]) / (WINDOW[1] - WINDOW[0])
            return row[1] + slope * (vctrl - WINDOW[1])
        slope = (row[2] - row[1]) / (WINDOW[2] - WINDOW[1])
        return row[1] + slope * (vctrl - WINDOW[1])

    def kvco(self, band, vctrl):
        """Local oscillator gain (Hz/V)."""
        row = self.bands[band]
        if vctrl <= WINDOW[1]:
            return (row[1] - row[0]) / (WINDOW[1] - WINDOW[0])
        return (row[2] - row[1]) / (WINDOW[2] - WINDOW[1])

    def operating_point(self, target):
        """The band whose window centre lies nearest the target among those that reach it, and its vctrl."""
        inside = [band for band, row in self.bands.items() if min(row) <= target <= max(row)]
        if not inside:
            raise ParameterError(f"no band reaches {target / 1e9:.3f} GHz")
        band = min(inside, key=lambda band: abs(self.bands[band][1] - target))
        row = np.array(self.bands[band])
        order = np.argsort(row)
        return band, float(np.interp(target, row[order], np.array(WINDOW)[order]))

    @property
    def loop_delay(self):
        return self.divider_delay + self.pfd_delay

    # FILES

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ParameterError(f"can't read core figures from {path}: {error}") from None
        try:
            return cls(**data)
        except TypeError as error:
            raise ParameterError(f"{path}: {error}") from None


def design(rscale=1.0, cscale=1.0):
    """Nominal figures for the logic bench, which runs with no transistor corner: the schematic's tt figures
    rounded (bands from 4.31 GHz down by 6.1 % a code at mid-window, each tuning ±13.4 % across the window,
    a 21 uA pump, the 16 kOhm, 6 pF and 180 fF filter, 82 ps of loop delay, 7.3 mV/deg at the detector
    with the threshold DAC's load and 0.17 deg a trim code at 3.75 GHz). The duty step of 0.20 % a code comes from development runs of the
    mismatch bench on the oscillator, which gave 0.198 to 0.207 % a code at tt, ss and ff. The threshold DAC's
    0.99 mV a code at the comparator is its deck's tt figure of 0.990 mV (development run, schematic).
    """
    bands = {}
    for band in range(8):
        middle = 4.31e9 / 1.061 ** band
        bands[band] = tuple(middle * (1 + 0.134 * (v - WINDOW[1]) / (WINDOW[2] - WINDOW[1])) for v in WINDOW)
    return CoreFigures(bands=bands, icp=21e-6, resistance=16e3 * rscale, c1=6e-12 * cscale, c2=180e-15 * cscale,
                       divider_delay=40e-12, pfd_delay=42e-12, vpreset=0.35, qpd_gain=7.3e-3,
                       qpd_tau=(2.0e-9 * rscale * cscale, 1.8e-9 * rscale * cscale), trim_step=0.17, iq_skew=0.0,
                       thr_step=0.99e-3, duty_step=0.0020, source="nominal tt figures of the schematic, rounded")
