import dataclasses
import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
DTC_PRECHARGE_S = 0.7e-9       # the DTC's ramp settles this long before ref_in rises, as refbuf sizes it
BANDS = 16
DAC_CODES = 256
NOISE_SOURCES = ("ring", "header", "dac", "bias")


class PlantError(ValueError):
    pass


# FIELD CHECKS

def _number(data, name, low=-math.inf, high=math.inf):
    if name not in data:
        raise PlantError(f"{name} is missing")
    value = data[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PlantError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise PlantError(f"{name} must be finite, got {value!r}")
    if not low <= value <= high:
        raise PlantError(f"{name} = {value!r} lies outside {low:g} to {high:g}")
    return float(value)


def _integer(data, name, low, high):
    if name not in data:
        raise PlantError(f"{name} is missing")
    value = data[name]
    if isinstance(value, bool) or not isinstance(value, int):
        raise PlantError(f"{name} must be an integer, got {value!r}")
    if not low <= value <= high:
        raise PlantError(f"{name} = {value} lies outside {low} to {high}")
    return value


def _array(data, name, shape=None):
    if name not in data:
        raise PlantError(f"{name} is missing")
    try:
        array = np.array(data[name], dtype=float)
    except (TypeError, ValueError):
        raise PlantError(f"{name} is not a table of numbers") from None
    if array.dtype == object or array.size == 0:
        raise PlantError(f"{name} is not a table of numbers")
    if any(isinstance(item, bool) for item in np.asarray(data[name], dtype=object).ravel()):
        raise PlantError(f"{name} holds a boolean")
    if shape is not None and array.shape != shape:
        raise PlantError(f"{name} has shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise PlantError(f"{name} holds NaN or inf")
    return array


def _increasing(array, name, least=2):
    if array.ndim != 1 or array.size < least or np.any(np.diff(array) <= 0):
        raise PlantError(f"{name} must rise strictly over at least {least} values")


def code_for(codes, frequency_hz, target_hz):
    """Fractional code at which a band's monotone interpolant reaches target_hz, by bisection."""
    curve = PchipInterpolator(np.asarray(codes, dtype=float), np.asarray(frequency_hz, dtype=float))
    target = np.asarray(target_hz, dtype=float)
    low, high = np.zeros(target.shape), np.full(target.shape, DAC_CODES - 1.0)
    for _ in range(40):
        middle = (low + high) / 2
        above = curve(middle) > target
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return (low + high) / 2


# PLANT

@dataclasses.dataclass(frozen=True)
class RingNoise:
    band: int
    code: int
    f_osc_hz: float
    frequency_hz: np.ndarray
    sources: dict            # one-sided S_phi in rad^2/Hz of the free-running oscillator

    def at(self, frequency_hz, f_out_hz):
        """Each source interpolated log-log onto frequency_hz and scaled to an output at f_out_hz."""
        frequency = np.asarray(frequency_hz, dtype=float)
        if frequency.min() < self.frequency_hz[0] * 0.999 or frequency.max() > self.frequency_hz[-1] * 1.001:
            raise PlantError(f"ring noise covers {self.frequency_hz[0]:g} to {self.frequency_hz[-1]:g} Hz only")
        scale = (f_out_hz / self.f_osc_hz) ** 2
        grid = np.log(self.frequency_hz)
        spectra = {}
        for name, density in self.sources.items():
            floor = np.maximum(density, 1e-300)
            spectra[name] = scale * np.exp(np.interp(np.log(frequency), grid, np.log(floor)))
        return spectra


@dataclasses.dataclass(frozen=True)
class Plant:
    corner: str
    vdd: float
    temp: float
    bands: np.ndarray
    codes: np.ndarray
    frequency_hz: np.ndarray      # [band index, code index]
    band_42: int
    k_dco_hz_per_lsb: float
    dtc_delay_s: np.ndarray
    latch_offset_s: float         # reference edge after div edge at which the decision turns
    latch_sense: int              # +1 when a high div at the clock edge gives pd_q = 1
    latch_delay_s: float          # clock edge to decision at the divider's word
    div_high_cycles: float
    read_cycles: float
    ring_noise: RingNoise

    @property
    def dtc_codes(self):
        return self.dtc_delay_s.size

    def frequency(self, band, code):
        """Oscillator frequency in Hz, monotone cubic in code within a band of the grid."""
        band = np.asarray(band)
        code = np.asarray(code, dtype=float)
        result = np.full(np.broadcast(band, code).shape, np.nan)
        band, code = np.broadcast_arrays(band, code)
        for index, name in enumerate(self.bands):
            chosen = band == name
            if np.any(chosen):
                result[chosen] = PchipInterpolator(self.codes, self.frequency_hz[index])(code[chosen])
        if np.any(np.isnan(result)):
            raise PlantError(f"bands {sorted(set(band[np.isnan(result)].tolist()))} are not on the grid")
        return result if result.ndim else float(result)

    def cycles_table(self):
        """Oscillator cycles a reference period for every band and DAC code, NaN off the grid."""
        table = np.full((BANDS, DAC_CODES), np.nan)
        codes = np.arange(DAC_CODES)
        for index, band in enumerate(self.bands):
            table[band] = PchipInterpolator(self.codes, self.frequency_hz[index])(codes) * REFERENCE_PERIOD
        return table

    def code_for(self, band, frequency_hz):
        """Fractional DAC code giving frequency_hz in a band of the grid."""
        if band not in self.bands:
            raise PlantError(f"band {band} is not on the grid")
        return code_for(self.codes, self.frequency_hz[int(np.flatnonzero(self.bands == band)[0])], frequency_hz)

    def band_for(self, frequency_hz):
        """The band of the grid that reaches frequency_hz with its code nearest mid-scale."""
        best, distance = None, math.inf
        for band in self.bands:
            code = float(self.code_for(band, frequency_hz))
            if 0.5 < code < DAC_CODES - 1.5 and abs(code - 127.5) < distance:
                best, distance = int(band), abs(code - 127.5)
        if best is None:
            raise PlantError(f"no band of the grid reaches {frequency_hz / 1e9:.4f} GHz")
        return best

    def to_dict(self):
        noise = self.ring_noise
        return {
            "corner": self.corner, "vdd": self.vdd, "temp": self.temp,
            "bands": self.bands.tolist(), "codes": self.codes.tolist(),
            "frequency_hz": self.frequency_hz.tolist(), "band_42": self.band_42,
            "k_dco_hz_per_lsb": self.k_dco_hz_per_lsb, "dtc_delay_s": self.dtc_delay_s.tolist(),
            "latch_offset_s": self.latch_offset_s, "latch_sense": self.latch_sense,
            "latch_delay_s": self.latch_delay_s, "div_high_cycles": self.div_high_cycles,
            "read_cycles": self.read_cycles,
            "ring_noise": {"band": noise.band, "code": noise.code, "f_osc_hz": noise.f_osc_hz,
                           "frequency_hz": noise.frequency_hz.tolist(),
                           "sources": {name: density.tolist() for name, density in noise.sources.items()}},
        }

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


def from_dict(data, dtc_codes=None, noise=True):
    """A checked plant; dtc_codes, when given, is the number of DTC codes that the logic drives.

    noise=False reads a plant without its ring noise, for loop runs that need none.
    """
    if not isinstance(data, dict):
        raise PlantError("the plant must be a JSON object")
    if not isinstance(data.get("corner"), str) or not data["corner"]:
        raise PlantError("corner is missing or not a name")
    vdd = _number(data, "vdd", 0.3, 1.2)
    temp = _number(data, "temp", -60, 150)

    # tuning grid
    bands = _array(data, "bands")
    codes = _array(data, "codes")
    if np.any(bands != np.round(bands)) or np.any(codes != np.round(codes)):
        raise PlantError("bands and codes must be whole numbers")
    _increasing(bands, "bands", least=1)
    _increasing(codes, "codes")
    if bands[0] < 0 or bands[-1] >= BANDS or codes[0] < 0 or codes[-1] >= DAC_CODES:
        raise PlantError("a band or code of the grid is out of range")
    frequency = _array(data, "frequency_hz", (bands.size, codes.size))
    if np.any(frequency <= 0):
        raise PlantError("frequency_hz must be positive")
    for index, band in enumerate(bands.astype(int)):
        if np.any(np.diff(frequency[index]) <= 0):
            raise PlantError(f"band {band}: frequency does not rise with code (negative K_dco)")
    band_42 = _integer(data, "band_42", 0, BANDS - 1)
    if band_42 not in bands:
        raise PlantError(f"band_42 = {band_42} is not on the grid")
    k_dco = _number(data, "k_dco_hz_per_lsb")
    if k_dco <= 0:
        raise PlantError(f"k_dco_hz_per_lsb must be positive, got {k_dco:g}")

    # DTC
    delay = _array(data, "dtc_delay_s")
    expected = dtc_codes if dtc_codes is not None else (128, 256)
    if delay.ndim != 1 or delay.size not in np.atleast_1d(expected):
        raise PlantError(f"dtc_delay_s holds {delay.size} codes, expected {expected}")
    if np.any(np.diff(delay) <= 0):
        raise PlantError("dtc_delay_s is not monotonic")
    if delay[0] < 0 or delay[-1] >= REFERENCE_PERIOD:
        raise PlantError("dtc_delay_s must start at zero or later and end within a reference period")

    # latch and divider
    offset = _number(data, "latch_offset_s", -100e-12, 100e-12)
    sense = _integer(data, "latch_sense", -1, 1)
    if sense == 0:
        raise PlantError("latch_sense must be +1 or -1")
    latch_delay = _number(data, "latch_delay_s", 0, 1e-9)
    # Codes above the loop's reach may fire too late for the DTC's precharge; the time step
    # refuses a code in use that does, and code 0 must not.
    if delay[0] > latest_delay_s(latch_delay):
        raise PlantError("dtc_delay_s at code 0 leaves the DTC less than its precharge before the next edge")
    high = _number(data, "div_high_cycles", 0.5, 31)
    read = _number(data, "read_cycles", 0.5, 31)

    # ring noise
    if not noise:
        return Plant(corner=data["corner"], vdd=vdd, temp=temp, bands=bands.astype(int), codes=codes,
                     frequency_hz=frequency, band_42=band_42, k_dco_hz_per_lsb=k_dco, dtc_delay_s=delay,
                     latch_offset_s=offset, latch_sense=sense, latch_delay_s=latch_delay,
                     div_high_cycles=high, read_cycles=read, ring_noise=None)
    noise = data.get("ring_noise")
    if not isinstance(noise, dict):
        raise PlantError("ring_noise is missing")
    grid = _array(noise, "frequency_hz")
    _increasing(grid, "ring_noise.frequency_hz")
    if grid[0] <= 0:
        raise PlantError("ring_noise.frequency_hz must be positive")
    if not isinstance(noise.get("sources"), dict):
        raise PlantError("ring_noise.sources is missing")
    sources = {}
    for name in NOISE_SOURCES:
        density = _array(noise["sources"], name, grid.shape)
        if np.any(density < 0):
            raise PlantError(f"ring_noise source {name} is negative")
        sources[name] = density
    ring_noise = RingNoise(band=_integer(noise, "band", 0, BANDS - 1), code=_integer(noise, "code", 0, DAC_CODES - 1),
                           f_osc_hz=_number(noise, "f_osc_hz", 1e9, 20e9), frequency_hz=grid, sources=sources)

    return Plant(corner=data["corner"], vdd=vdd, temp=temp, bands=bands.astype(int), codes=codes,
                 frequency_hz=frequency, band_42=band_42, k_dco_hz_per_lsb=k_dco, dtc_delay_s=delay,
                 latch_offset_s=offset, latch_sense=sense, latch_delay_s=latch_delay,
                 div_high_cycles=high, read_cycles=read, ring_noise=ring_noise)


def latest_delay_s(latch_delay_s):
    """The longest DTC delay after which pd_q still leaves the DTC its precharge before the next edge."""
    return REFERENCE_PERIOD - DTC_PRECHARGE_S - latch_delay_s


def load(path, dtc_codes=None):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlantError(f"{path.name} is not JSON: {error}") from None
    return from_dict(data, dtc_codes)


def dump(plant, path):
    Path(path).write_text(json.dumps(plant.to_dict(), indent=1))
