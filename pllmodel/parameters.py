import bisect
import hashlib
import json
import math
import re
from dataclasses import dataclass, field, fields
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl" / "pll_pkg.sv"
BANDS = 16
CODES = 8
# The V-to-I turns off about 0.15 V below the control range, so the curves are held flat beyond that reach.
EXTRAPOLATION_V = 0.15
# The pump's slope near balance is fitted over the measured errors within this reach of zero on each side.
BALANCE_S = 50e-12
ACCEPTED = re.compile(r"^\s*localparam\s+logic\s*\[7:0\]\s*ICP_ACCEPTED\s*=\s*8'b([01_]{8,15})\s*;", re.M)
SHA256 = re.compile(r"^[0-9a-f]{64}$")
OPTIONAL = ("origins", "netlist_sha256")


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Filter:
    r_ohm: float
    c1_f: float
    c2_f: float

    @property
    def zero_hz(self):
        return 1 / (2 * math.pi * self.r_ohm * self.c1_f)

    @property
    def pole_hz(self):
        return 1 / (2 * math.pi * self.r_ohm * self.c1_f * self.c2_f / (self.c1_f + self.c2_f))


@dataclass
class Parameters:
    corner: str
    temp: float
    vdd: float
    reference_hz: float
    vctrl_points_v: list
    band_curves_hz: list
    controller_pole_hz: float
    pump_vctrl_points_v: list
    pump_up_a: dict
    pump_down_a: dict
    charge_errors_s: list
    charge_c: list
    charge_code: int
    charge_band: int
    charge_vctrl_v: float
    charge_up_a: float
    charge_down_a: float
    pump_leakage_a: float
    filter_leakage_a: float
    filter: Filter
    detector_window_s: float
    reset_delay_s: float
    vc_low_v: float
    vc_low_hysteresis_v: float
    vc_high_v: float
    vc_high_hysteresis_v: float
    vmid_v: float
    preset_ohm: float
    divider_delay_s: float
    bias_settling_s: float
    ring_start_s: float
    source: str
    # The pump's current after a wake from standby, in windows of wake_window_s from PUMP_EN rising, as shares
    # of the DC current of each side; empty lists give the DC current from the enable on
    wake_window_s: float = 25e-9
    wake_up_share: list = field(default_factory=list)
    wake_down_share: list = field(default_factory=list)
    origins: dict = field(default_factory=dict)
    netlist_sha256: dict = field(default_factory=dict)

    def __post_init__(self):
        self._check()

    # FILES

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"{path}: no such file")
        try:
            data = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise ParameterError(f"{path}: not JSON ({error})") from None
        try:
            return cls.from_dict(data)
        except ParameterError as error:
            raise ParameterError(f"{path}: {error}") from None

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ParameterError("the parameters must be a JSON object")
        names = [item.name for item in fields(cls)]
        missing = [name for name in names if name not in data and name not in OPTIONAL]
        if missing:
            raise ParameterError(f"missing {', '.join(missing)}")
        unknown = sorted(set(data) - set(names))
        if unknown:
            raise ParameterError(f"unknown {', '.join(unknown)}")
        values = dict(data)
        for name in ("pump_up_a", "pump_down_a"):
            if not isinstance(values[name], dict):
                raise ParameterError(f"{name} must map pump codes to currents")
            try:
                values[name] = {int(code): curve for code, curve in values[name].items()}
            except ValueError:
                raise ParameterError(f"{name} has a pump code that is not a whole number") from None
        return cls(**values)

    def to_dict(self):
        data = {item.name: getattr(self, item.name) for item in fields(self)}
        data["filter"] = dict(r_ohm=self.filter.r_ohm, c1_f=self.filter.c1_f, c2_f=self.filter.c2_f)
        for name in ("pump_up_a", "pump_down_a"):
            data[name] = {str(code): [list(curve) for curve in bands] for code, bands in sorted(data[name].items())}
        return data

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    def changed_netlists(self, root=ROOT):
        """The recorded files, relative to root, whose content is not what it was when the set was made."""
        return [name for name, digest in sorted(self.netlist_sha256.items())
                if not (Path(root) / name).is_file() or content_hash(Path(root) / name) != digest]

    # CHECKS

    def _check(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError("corner must be a name")
        if not isinstance(self.source, str) or not self.source.strip():
            raise ParameterError("source must say where the parameters came from")
        if not isinstance(self.origins, dict):
            raise ParameterError("origins must map names to where each came from")
        if not isinstance(self.netlist_sha256, dict) or not all(
                isinstance(name, str) and name and isinstance(digest, str) and SHA256.match(digest)
                for name, digest in self.netlist_sha256.items()):
            raise ParameterError("netlist_sha256 must map file names to their sha256 in hex")
        for name in ("temp", "vdd", "reference_hz", "controller_pole_hz", "pump_leakage_a", "filter_leakage_a",
                     "detector_window_s", "reset_delay_s", "vc_low_v", "vc_low_hysteresis_v", "vc_high_v",
                     "vc_high_hysteresis_v", "vmid_v", "preset_ohm", "divider_delay_s", "bias_settling_s",
                     "ring_start_s", "charge_vctrl_v", "charge_up_a", "charge_down_a", "wake_window_s"):
            setattr(self, name, _number(name, getattr(self, name)))
        for name in ("vdd", "reference_hz", "controller_pole_hz", "detector_window_s", "reset_delay_s", "vmid_v",
                     "preset_ohm", "charge_up_a", "charge_down_a", "wake_window_s"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} must be positive, got {getattr(self, name)}")
        for name in ("pump_leakage_a", "filter_leakage_a", "vc_low_hysteresis_v", "vc_high_hysteresis_v",
                     "divider_delay_s", "bias_settling_s", "ring_start_s"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} must not be negative, got {getattr(self, name)}")
        if isinstance(self.filter, dict):
            if set(self.filter) != {"r_ohm", "c1_f", "c2_f"}:
                raise ParameterError("filter must hold r_ohm, c1_f and c2_f")
            self.filter = Filter(**{name: _number(f"filter.{name}", value) for name, value in self.filter.items()})
        if not isinstance(self.filter, Filter):
            raise ParameterError("filter must hold r_ohm, c1_f and c2_f")
        for name in ("r_ohm", "c1_f", "c2_f"):
            if getattr(self.filter, name) <= 0:
                raise ParameterError(f"filter.{name} must be positive")
        if not self.vc_low_v < self.vmid_v < self.vc_high_v:
            raise ParameterError(f"VMID {self.vmid_v} V must lie between VC_LOW {self.vc_low_v} V and VC_HIGH "
                                 f"{self.vc_high_v} V")

        # band curves
        self.vctrl_points_v = _scale("vctrl_points_v", self.vctrl_points_v)
        curves = self.band_curves_hz
        if not isinstance(curves, list) or len(curves) != BANDS:
            raise ParameterError(f"band_curves_hz must hold {BANDS} bands")
        self.band_curves_hz = [_curve(f"band_curves_hz[{band}]", curve, len(self.vctrl_points_v), rising=True)
                               for band, curve in enumerate(curves)]

        # pump currents
        self.pump_vctrl_points_v = _scale("pump_vctrl_points_v", self.pump_vctrl_points_v)
        if not isinstance(self.pump_up_a, dict) or not isinstance(self.pump_down_a, dict):
            raise ParameterError("pump_up_a and pump_down_a must map pump codes to currents")
        if set(self.pump_up_a) != set(self.pump_down_a) or not self.pump_up_a:
            raise ParameterError("pump_up_a and pump_down_a must hold the same pump codes")
        for name in ("pump_up_a", "pump_down_a"):
            table = getattr(self, name)
            for code in table:
                if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
                    raise ParameterError(f"{name} has pump code {code!r}, outside 0 to {CODES - 1}")
                bands = table[code]
                if not isinstance(bands, list) or len(bands) != BANDS:
                    raise ParameterError(f"{name}[{code}] must hold {BANDS} bands")
                table[code] = [_curve(f"{name}[{code}][{band}]", curve, len(self.pump_vctrl_points_v), positive=True)
                               for band, curve in enumerate(bands)]

        # pump after a wake
        for name in ("wake_up_share", "wake_down_share"):
            shares = getattr(self, name)
            if not isinstance(shares, list):
                raise ParameterError(f"{name} must be a list of shares")
            setattr(self, name, [_number(f"{name}[{index}]", value) for index, value in enumerate(shares)])
            if any(value <= 0 for value in getattr(self, name)):
                raise ParameterError(f"{name} must hold positive shares")
        if len(self.wake_up_share) != len(self.wake_down_share):
            raise ParameterError("wake_up_share and wake_down_share must hold the same number of windows")

        # charge per cycle
        self.charge_code = _whole("charge_code", self.charge_code, CODES)
        self.charge_band = _whole("charge_band", self.charge_band, BANDS)
        self.charge_errors_s = _scale("charge_errors_s", self.charge_errors_s)
        if not isinstance(self.charge_c, list) or len(self.charge_c) != len(self.charge_errors_s):
            raise ParameterError(f"charge_c must hold {len(self.charge_errors_s)} charges, one an error")
        self.charge_c = [_number(f"charge_c[{index}]", value) for index, value in enumerate(self.charge_c)]
        errors = self.charge_errors_s
        if 0.0 not in errors or errors[1] >= 0 or errors[-2] <= 0:
            raise ParameterError("charge_errors_s must hold zero and at least two errors on each side of it")
        if any(high < low for low, high in zip(self.charge_c, self.charge_c[1:])) or \
                not self.charge_c[-1] > self.charge_c[0]:
            raise ParameterError("charge_c must rise with phase error (FB minus REF, positive with FB late)")
        self._balance = errors.index(0.0)
        self._slopes = (_slope(errors[self._balance:], self.charge_c[self._balance:]),
                        _slope(errors[:self._balance + 1], self.charge_c[:self._balance + 1]))
        if min(self._slopes) <= 0:
            raise ParameterError(f"the charge per cycle does not rise within {BALANCE_S * 1e12:.0f} ps of balance")

    # BAND CURVES

    def frequency_hz(self, band, vctrl):
        """The band's frequency, linear between the measured points and along the end slopes beyond them."""
        points, curve = self.vctrl_points_v, self.band_curves_hz[_band(band)]
        vctrl = min(max(vctrl, points[0] - EXTRAPOLATION_V), points[-1] + EXTRAPOLATION_V)
        index = min(max(bisect.bisect_right(points, vctrl) - 1, 0), len(points) - 2)
        slope = (curve[index + 1] - curve[index]) / (points[index + 1] - points[index])
        return curve[index] + slope * (vctrl - points[index])

    def gain_hz_per_v(self, band, vctrl):
        """Slope of the band curve, linear between the middles of the measured segments."""
        points, curve = self.vctrl_points_v, self.band_curves_hz[_band(band)]
        middles = [(low + high) / 2 for low, high in zip(points, points[1:])]
        slopes = [(curve[i + 1] - curve[i]) / (points[i + 1] - points[i]) for i in range(len(points) - 1)]
        if vctrl <= middles[0]:
            return slopes[0]
        if vctrl >= middles[-1]:
            return slopes[-1]
        index = bisect.bisect_right(middles, vctrl) - 1
        share = (vctrl - middles[index]) / (middles[index + 1] - middles[index])
        return slopes[index] + share * (slopes[index + 1] - slopes[index])

    def setting_for(self, frequency):
        """Bands that reach the frequency between VC_LOW and VC_HIGH, each with its control voltage."""
        settings = []
        for band in range(BANDS):
            low = self.frequency_hz(band, self.vc_low_v)
            high = self.frequency_hz(band, self.vc_high_v)
            if low <= frequency <= high:
                settings.append((band, self.vctrl_for(band, frequency)))
        return settings

    def vctrl_for(self, band, frequency, low=None, high=None):
        """Control voltage at which the band runs at the frequency, between VC_LOW and VC_HIGH unless given."""
        low = self.vc_low_v if low is None else low
        high = self.vc_high_v if high is None else high
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency_hz(band, middle) < frequency:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    # PUMP

    def up_current_a(self, band, icp, vctrl):
        return _interpolate(self.pump_vctrl_points_v, self._pump(self.pump_up_a, icp)[_band(band)], vctrl)

    def down_current_a(self, band, icp, vctrl):
        return _interpolate(self.pump_vctrl_points_v, self._pump(self.pump_down_a, icp)[_band(band)], vctrl)

    def pump_current_a(self, band, icp, vctrl=None):
        """Mean of up and down current, at VMID unless a control voltage is given."""
        vctrl = self.vmid_v if vctrl is None else vctrl
        return (self.up_current_a(band, icp, vctrl) + self.down_current_a(band, icp, vctrl)) / 2

    def charge(self, error, up, down):
        """Charge per cycle into VCTRL at a phase error (FB minus REF) for a setting whose DC currents are up and
        down: the measured characteristic, its late side scaled by up and its early side by down, its charge at
        zero error by their mean scale. Beyond the measured errors the charge grows by the DC current."""
        errors, charges = self.charge_errors_s, self.charge_c
        up_scale, down_scale = up / self.charge_up_a, down / self.charge_down_a
        balance = charges[self._balance]
        if error >= 0:
            scale, extra = up_scale, up * max(error - errors[-1], 0.0)
        else:
            scale, extra = down_scale, down * min(error - errors[0], 0.0)
        measured = _interpolate(errors, charges, error)
        return balance * (up_scale + down_scale) / 2 + scale * (measured - balance) + extra

    def pump_gain_a(self, band, icp, vctrl=None):
        """Charge per cycle per second of error near balance at the setting: on each side a least-squares line
        through the measured points within 50 ps of zero error, pinned at zero error, scaled by that side's
        current, and the mean of the two sides."""
        vctrl = self.vmid_v if vctrl is None else vctrl
        late, early = self._slopes
        return (late * self.up_current_a(band, icp, vctrl) / self.charge_up_a
                + early * self.down_current_a(band, icp, vctrl) / self.charge_down_a) / 2

    @property
    def charge_slope_share(self):
        """The measured slope near balance on the late and the early side, each over its own DC current."""
        return self._slopes[0] / self.charge_up_a, self._slopes[1] / self.charge_down_a

    def wake_share(self, elapsed):
        """Shares of the up and down DC current that the pump delivers elapsed seconds after PUMP_EN rises at the
        end of a standby."""
        index = int(math.floor(elapsed / self.wake_window_s)) if elapsed >= 0 else 0
        if index >= len(self.wake_up_share):
            return 1.0, 1.0
        return self.wake_up_share[index], self.wake_down_share[index]

    def _pump(self, table, icp):
        if icp not in table:
            raise ParameterError(f"pump code {icp} was not measured (codes {sorted(table)})")
        return table[icp]

    @property
    def leakage_a(self):
        return self.pump_leakage_a + self.filter_leakage_a

    @property
    def pump_codes(self):
        return sorted(self.pump_up_a)


def accepted_icp_codes(path=PACKAGE):
    """ICP codes whose bit is set in the logic package's ICP_ACCEPTED."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file, so the accepted pump codes are unknown")
    found = ACCEPTED.findall(path.read_text(errors="replace"))
    if len(found) != 1:
        raise ParameterError(f"{path}: expected one line 'localparam logic [7:0] ICP_ACCEPTED = 8'b...;', "
                             f"found {len(found)}")
    bits = found[0].replace("_", "")
    if len(bits) != CODES:
        raise ParameterError(f"{path}: ICP_ACCEPTED has {len(bits)} bits, expected {CODES}")
    codes = [code for code in range(CODES) if bits[CODES - 1 - code] == "1"]
    if not codes:
        raise ParameterError(f"{path}: ICP_ACCEPTED accepts no pump code")
    return codes


def content_hash(path):
    """The sha256 of a file's bytes, in hex."""
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# HELPERS

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _scale(name, values):
    if not isinstance(values, list) or len(values) < 2:
        raise ParameterError(f"{name} must list at least 2 control voltages")
    values = [_number(f"{name}[{index}]", value) for index, value in enumerate(values)]
    if any(high <= low for low, high in zip(values, values[1:])):
        raise ParameterError(f"{name} must increase")
    return values


def _curve(name, values, length, rising=False, positive=False):
    if not isinstance(values, list) or len(values) != length:
        raise ParameterError(f"{name} must hold {length} values")
    values = [_number(f"{name}[{index}]", value) for index, value in enumerate(values)]
    if min(values) <= 0:
        raise ParameterError(f"{name} must be positive")
    if rising and any(high <= low for low, high in zip(values, values[1:])):
        raise ParameterError(f"{name} must rise with control voltage")
    return values


def _whole(name, value, top):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < top:
        raise ParameterError(f"{name} must be a whole number 0 to {top - 1}, got {value!r}")
    return value


def _slope(errors, charges):
    """Least-squares slope through the zero-error point of the measured points within BALANCE_S of balance."""
    pairs = [(error, charge) for error, charge in zip(errors, charges) if abs(error) <= BALANCE_S * (1 + 1e-9)]
    zero = dict(pairs).get(0.0)
    pairs = [(error, charge - zero) for error, charge in pairs if error != 0.0]
    if not pairs:
        raise ParameterError(f"charge_errors_s holds no error within {BALANCE_S * 1e12:.0f} ps of balance on one side")
    return sum(error * charge for error, charge in pairs) / sum(error * error for error, _ in pairs)


def _band(band):
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
        raise ParameterError(f"band must be 0 to {BANDS - 1}, got {band!r}")
    return band


def _interpolate(points, values, x):
    index = min(max(bisect.bisect_right(points, x) - 1, 0), len(points) - 2)
    share = (x - points[index]) / (points[index + 1] - points[index])
    share = min(max(share, 0.0), 1.0)
    return values[index] + share * (values[index + 1] - values[index])
