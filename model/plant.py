import json
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

BANDS = 256
CODES = 128
MID_CODE = 64
NOMINAL = Path(__file__).with_name("tables_tt.json")


@dataclass(frozen=True)
class Tables:
    band_hz: np.ndarray       # 256 frequencies at DAC code 64
    fine_ppm: np.ndarray      # 128 values, frequency at each DAC code against code 64
    prop_ppm: float           # step from q = 1 to q = 0 in the window; negative if the unit's sign is swapped
    dac_tau_s: float          # DAC filter time constant
    bbpd_offset_s: float      # t(fb) - t(ref) at which q is equally likely 0 or 1
    bbpd_sigma_s: float       # random decision width
    source: dict = field(default_factory=dict, compare=False)
    fine_bands: dict = field(default_factory=dict)  # {band: 128 ppm} where the fine curve was run
    prop_bands: dict = field(default_factory=dict)  # {band: ppm} where the proportional step was run
    # bias path behind its filter, from the bias path's bench (until then no step and no sag)
    bias_open_ppm: float = 0.0  # frequency step when the bypass opens
    bias_sag_ppm: float = 0.0   # where the filtered node settles against the bypassed one (gate leakage)
    bias_tau_s: float = 40e-6   # filter time constant
    bias_frozen_ppm: float = 0.0  # rms of the bias noise that the opening freezes, drawn at each opening

    def __post_init__(self):
        band = np.asarray(self.band_hz, float)
        fine = np.asarray(self.fine_ppm, float)
        if band.shape != (BANDS,) or fine.shape != (CODES,):
            raise ValueError(f"table shapes {band.shape} and {fine.shape}, expected ({BANDS},) and ({CODES},)")
        # a band that does not oscillate is 0 Hz; the top band must run
        if not (np.all(np.isfinite(band)) and np.all(band >= 0) and band[-1] > 0 and np.all(np.isfinite(fine))):
            raise ValueError("band table must be finite, not negative, with the top band running; fine table finite")
        if abs(fine[MID_CODE]) > 1e-6:
            raise ValueError(f"fine table is not relative to code {MID_CODE}: {fine[MID_CODE]} ppm there")
        scalars = (self.prop_ppm, self.dac_tau_s, self.bbpd_offset_s, self.bbpd_sigma_s)
        if not all(np.isfinite(scalars)) or self.prop_ppm == 0 or self.dac_tau_s <= 0 or self.bbpd_sigma_s < 0:
            raise ValueError(f"bad scalar figures {scalars}")
        bias = (self.bias_open_ppm, self.bias_sag_ppm, self.bias_tau_s, self.bias_frozen_ppm)
        if not all(np.isfinite(bias)) or self.bias_tau_s <= 0 or self.bias_frozen_ppm < 0:
            raise ValueError(f"bad bias path figures {bias}")
        object.__setattr__(self, "band_hz", band)
        object.__setattr__(self, "fine_ppm", fine)
        curves = {int(b): np.asarray(c, float) for b, c in self.fine_bands.items()}
        if any(c.shape != (CODES,) or not np.all(np.isfinite(c)) for c in curves.values()):
            raise ValueError("a band's fine curve is not 128 finite values")
        steps = {int(b): float(v) for b, v in self.prop_bands.items()}
        if any(not np.isfinite(v) or v == 0 for v in steps.values()):
            raise ValueError(f"bad proportional steps {steps}")
        object.__setattr__(self, "fine_bands", curves)
        object.__setattr__(self, "prop_bands", steps)

    def fine_curve(self, band):
        """Fine curve of the nearest band that was run, else the common one."""
        if not self.fine_bands:
            return self.fine_ppm
        return self.fine_bands[min(self.fine_bands, key=lambda b: abs(b - band))]

    def prop_step(self, band):
        if not self.prop_bands:
            return self.prop_ppm
        return self.prop_bands[min(self.prop_bands, key=lambda b: abs(b - band))]

    def shifted(self, pct):
        return replace(self, band_hz=self.band_hz * (1 + pct / 100))

    def fine_slope_ppm(self):
        """Frequency step of each DAC code to the next, ppm (127 values)."""
        return np.diff(self.fine_ppm)

    def to_json(self):
        return json.dumps({
            "band_hz": [round(float(f), 1) for f in self.band_hz],
            "fine_ppm": [round(float(p), 2) for p in self.fine_ppm],
            "prop_ppm": self.prop_ppm, "dac_tau_s": self.dac_tau_s,
            "bbpd_offset_s": self.bbpd_offset_s, "bbpd_sigma_s": self.bbpd_sigma_s,
            "source": self.source,
            "fine_bands": {str(b): [round(float(p), 2) for p in c] for b, c in self.fine_bands.items()},
            "prop_bands": {str(b): round(v, 2) for b, v in self.prop_bands.items()},
            "bias_open_ppm": self.bias_open_ppm, "bias_sag_ppm": self.bias_sag_ppm, "bias_tau_s": self.bias_tau_s,
            "bias_frozen_ppm": self.bias_frozen_ppm,
        }, indent=1) + "\n"

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        missing = {"band_hz", "fine_ppm", "prop_ppm", "dac_tau_s", "bbpd_offset_s", "bbpd_sigma_s"} - set(data)
        if missing:
            raise ValueError(f"table lacks {sorted(missing)}")
        return cls(np.array(data["band_hz"], float), np.array(data["fine_ppm"], float), float(data["prop_ppm"]),
                   float(data["dac_tau_s"]), float(data["bbpd_offset_s"]), float(data["bbpd_sigma_s"]),
                   data.get("source", {}), data.get("fine_bands", {}), data.get("prop_bands", {}),
                   float(data.get("bias_open_ppm", 0.0)), float(data.get("bias_sag_ppm", 0.0)),
                   float(data.get("bias_tau_s", 40e-6)), float(data.get("bias_frozen_ppm", 0.0)))


def load_tables(path):
    return Tables.from_json(Path(path).read_text())


def nominal_tables():
    """tt schematic figures, written by model/fit.py from the block runs."""
    return load_tables(NOMINAL)


class Plant:
    """Oscillator, DAC filter, bias path and detector of one corner."""

    def __init__(self, tables, seed=1):
        self.tables = tables
        self.rng = np.random.default_rng(seed)
        self._codes = np.arange(CODES, dtype=float)
        self._looked_up = (None, None, None)
        self.bias_fast = True     # bypass closed: the bank sees nbias
        self.bias_ppm = 0.0       # frequency offset of the filtered node against nbias

    # BIAS PATH
    # Open, the filtered node starts bias_open_ppm off (the switch's charge) plus a draw of the noise it froze,
    # and settles towards bias_sag_ppm (the leakage of the gates behind the resistor) with the filter's time
    # constant.

    def open_bias(self, settled=False):
        if self.bias_fast:
            self.bias_fast = False
            if settled:
                self.bias_ppm = self.tables.bias_sag_ppm
            else:
                frozen = self.tables.bias_frozen_ppm
                self.bias_ppm = self.tables.bias_open_ppm + (self.rng.normal(0.0, frozen) if frozen > 0 else 0.0)

    def close_bias(self):
        self.bias_fast = True
        self.bias_ppm = 0.0

    def settle_bias(self, dt):
        if not self.bias_fast:
            sag = self.tables.bias_sag_ppm
            self.bias_ppm = sag + (self.bias_ppm - sag) * np.exp(-dt / self.tables.bias_tau_s)

    def _band(self, band):
        """The fine curve and the proportional step of a band, looked up once a band (a cold start runs
        millions of cycles on a few bands)."""
        tables = self.tables
        found, curve, step = self._looked_up
        if found is None or found[0] is not tables or found[1] != band:
            curve, step = [float(ppm) for ppm in tables.fine_curve(band)], tables.prop_step(band)
            self._looked_up = ((tables, band), curve, step)
        return curve, step

    def fine_ppm(self, band, vc_code):
        """The band's fine curve at a code between the codes, linear: np.interp's arithmetic on the unit grid of
        codes, to the last bit, without its cost a call."""
        curve = self._band(band)[0]
        if not vc_code < CODES - 1:
            return curve[-1]
        if not vc_code > 0:
            return curve[0]
        below = int(vc_code)
        if vc_code == below:
            return curve[below]
        return (curve[below + 1] - curve[below]) * (vc_code - below) + curve[below]

    def prop_step(self, band):
        return self._band(band)[1]

    def frequency_hz(self, band, vc_code, prop):
        """prop: +1 q = 0 in the window, -1 q = 1 in the window, 0 neutral."""
        if not 0 <= band < BANDS or prop not in (-1, 0, 1):
            raise ValueError(f"band {band} or prop {prop} out of range")
        fine = 1 + 1e-6 * self.fine_ppm(band, vc_code)
        bias = 1 + 1e-6 * self.bias_ppm
        return self.tables.band_hz[band] * fine * bias * (1 + 0.5e-6 * prop * self.prop_step(band))

    def filter_code(self, vc_code, dac, dt):
        """The DAC's RC node after dt with the code held at dac."""
        return dac + (vc_code - dac) * np.exp(-dt / self.tables.dac_tau_s)

    def decide(self, error_s):
        """q = 1 when t(fb) - t(ref) lies below the threshold (oscillator fast)."""
        noise = self.rng.normal(0.0, self.tables.bbpd_sigma_s) if self.tables.bbpd_sigma_s > 0 else 0.0
        return int(error_s + noise < self.tables.bbpd_offset_s)
