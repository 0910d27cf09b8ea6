"""Phase-domain model of the DLL"""

import json
import math

import numpy as np
from scipy.interpolate import PchipInterpolator

SCALARS = ("vdd_v", "temp_c", "vlo_v", "vhi_v", "skew_s", "clamp_slew_v_per_s", "loop_cap_f")


class ParameterError(ValueError):
    """A parameter file that cannot drive the model."""


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{what} is not a finite number: {value!r}")
    return float(value)


def _numbers(values, what, least=2):
    if not isinstance(values, list) or len(values) < least:
        raise ParameterError(f"{what} needs a list of at least {least} numbers")
    return np.array([_number(value, what) for value in values])


_TABLES = {}


def tables_for(params):
    """Fitted tables of a parameter set, built once and kept while the set lives."""
    key = id(params)
    cached = _TABLES.get(key)
    if cached is not None and cached[0] is params:
        return cached[1]
    check_params(params)
    window = Window(params)
    tables = {"line": LineTable(params), "pump": PumpTable(params), "window": window,
              "clamp": Clamp(params, window), "skew": SkewTable(params), "loop_cap": LoopCap(params)}
    _TABLES[key] = (params, tables)
    return tables


def load_params(path):
    """Read and check a parameter file written by the fit."""
    try:
        with open(path, encoding="utf-8") as handle:
            params = json.load(handle)
    except (OSError, json.JSONDecodeError) as problem:
        raise ParameterError(f"cannot read model parameters {path}: {problem}") from problem
    check_params(params)
    return params


def check_params(params):
    """Raise ParameterError unless every table and figure the model uses is present and sane."""
    if not isinstance(params, dict):
        raise ParameterError("model parameters must be an object")
    for key in SCALARS:
        if key not in params:
            raise ParameterError(f"model parameters have no {key}")
        _number(params[key], key)
    if params["vlo_v"] >= params["vhi_v"]:
        raise ParameterError("vlo_v must lie below vhi_v")
    for key in ("skew_s", "clamp_slew_v_per_s", "loop_cap_f", "vdd_v"):
        if params[key] <= 0:
            raise ParameterError(f"{key} must be positive")
    if params.get("vprobe_v") is not None:
        _number(params["vprobe_v"], "vprobe_v")
    LineTable(params)
    PumpTable(params)
    Clamp(params, Window(params))
    SkewTable(params)
    LoopCap(params)


class Curve:
    """Monotonic cubic through the fitted points, sampled densely for quick lookups, held at the ends."""

    def __init__(self, x, y, count=2001):
        self.x0 = float(x[0])
        self.x1 = float(x[-1])
        self.step = (self.x1 - self.x0) / (count - 1)
        self.values = PchipInterpolator(x, y)(np.linspace(self.x0, self.x1, count)).tolist()
        self.last = count - 1

    def __call__(self, x):
        position = (x - self.x0) / self.step
        if position <= 0:
            return self.values[0]
        if position >= self.last:
            return self.values[self.last]
        index = int(position)
        fraction = position - index
        return self.values[index] + fraction * (self.values[index + 1] - self.values[index])


def period_weight(fin_hz, frequencies_hz):
    """Pair of table indices and the weight of the second, linear in period, held at the ends."""
    periods = 1.0 / np.asarray(frequencies_hz)
    order = np.argsort(periods)
    periods = periods[order]
    period = 1.0 / fin_hz
    if len(periods) == 1 or period <= periods[0]:
        return order[0], order[0], 0.0
    if period >= periods[-1]:
        return order[-1], order[-1], 0.0
    upper = int(np.searchsorted(periods, period))
    lower = upper - 1
    weight = (period - periods[lower]) / (periods[upper] - periods[lower])
    return order[lower], order[upper], weight


def linear_weight(value, points):
    """Pair of indices into sorted points and the weight of the second, held at the ends."""
    points = np.asarray(points)
    if len(points) == 1 or value <= points[0]:
        return 0, 0, 0.0
    if value >= points[-1]:
        return len(points) - 1, len(points) - 1, 0.0
    upper = int(np.searchsorted(points, value))
    lower = upper - 1
    return lower, upper, (value - points[lower]) / (points[upper] - points[lower])


class LineTable:
    """Line delay from tap 0 to tap 4 against vctl, per band, temperature and input frequency."""

    def __init__(self, params):
        rows = params.get("line")
        if not isinstance(rows, list) or not rows:
            raise ParameterError("model parameters have no line table")
        self.curves = {}
        for row in rows:
            if not isinstance(row, dict):
                raise ParameterError("a line table row must be an object")
            try:
                band = int(row["band"])
                temp_c = _number(row["temp_c"], "line temp_c")
                fin_hz = _number(row["fin_hz"], "line fin_hz")
                vctl_v = _numbers(row["vctl_v"], f"band {band} vctl_v")
                delay_s = _numbers(row["delay_s"], f"band {band} delay_s")
            except KeyError as missing:
                raise ParameterError(f"a line table row has no {missing}") from None
            if len(vctl_v) != len(delay_s):
                raise ParameterError(f"band {band} at {temp_c} C has {len(vctl_v)} vctl points for {len(delay_s)} delays")
            if np.any(np.diff(vctl_v) <= 0):
                raise ParameterError(f"band {band} at {temp_c} C: vctl_v must rise")
            if np.any(np.diff(delay_s) <= 0) or np.any(delay_s <= 0):
                raise ParameterError(f"band {band} at {temp_c} C, {fin_hz / 1e6:.0f} MHz: delay must rise with vctl")
            self.curves[(band, temp_c, fin_hz)] = (vctl_v, Curve(vctl_v, delay_s))
        self.bands = sorted({key[0] for key in self.curves})
        self.temps_c = sorted({key[1] for key in self.curves})
        self.frequencies_hz = sorted({key[2] for key in self.curves})
        for band in self.bands:
            for temp_c in self.temps_c:
                for fin_hz in self.frequencies_hz:
                    if (band, temp_c, fin_hz) not in self.curves:
                        raise ParameterError(f"line table has no band {band} at {temp_c} C and {fin_hz / 1e6:.0f} MHz")

    def _curve(self, band, temp_c, fin_hz, vctl_v):
        return self.curves[(band, temp_c, fin_hz)][1](vctl_v)

    def delay_s(self, vctl_v, band, fin_hz, temp_c):
        """Delay at vctl, held at the ends of each fitted vctl range."""
        if band not in self.bands:
            raise ValueError(f"band {band} is not in the line table")
        first, second, weight_f = period_weight(fin_hz, self.frequencies_hz)
        cold, hot, weight_t = linear_weight(temp_c, self.temps_c)
        total = 0.0
        for temp_index, temp_share in ((cold, 1.0 - weight_t), (hot, weight_t)):
            for frequency_index, frequency_share in ((first, 1.0 - weight_f), (second, weight_f)):
                share = temp_share * frequency_share
                if share:
                    total += share * self._curve(band, self.temps_c[temp_index],
                                                 self.frequencies_hz[frequency_index], vctl_v)
        return total

    def vctl_range(self, band, temp_c):
        """Smallest vctl span fitted for a band over the frequencies at the nearest temperatures."""
        cold, hot, _ = linear_weight(temp_c, self.temps_c)
        lows, highs = [], []
        for temp_index in (cold, hot):
            for fin_hz in self.frequencies_hz:
                points = self.curves[(band, self.temps_c[temp_index], fin_hz)][0]
                lows.append(points[0])
                highs.append(points[-1])
        return max(lows), min(highs)


def _shares(values, what):
    """Late-charge shares of a pump row, which must sum to 1."""
    shares = _numbers(values, f"{what} shares", least=1)
    if abs(shares.sum() - 1) > 1e-6:
        raise ParameterError(f"{what}: the late-charge shares sum to {shares.sum():.6f}, not 1")
    return shares.tolist()


class PumpTable:
    """Charge that the sampler and pump put on vctl in one reference cycle, against phase error.

    Each temperature has its own vctl points, at its window edges. Each row also carries the shares
    of a cycle's charge that first reach the line before each following compared edge."""

    def __init__(self, params):
        rows = params.get("pump")
        if not isinstance(rows, list) or not rows:
            raise ParameterError("model parameters have no pump table")
        self.curves = {}
        for row in rows:
            if not isinstance(row, dict):
                raise ParameterError("a pump table row must be an object")
            try:
                fin_hz = _number(row["fin_hz"], "pump fin_hz")
                temp_c = _number(row["temp_c"], "pump temp_c")
                vctl_v = _number(row["vctl_v"], "pump vctl_v")
                error_s = _numbers(row["error_s"], "pump error_s", least=3)
                charge_c = _numbers(row["charge_c"], "pump charge_c", least=3)
                shares = row["shares"]
            except KeyError as missing:
                raise ParameterError(f"a pump table row has no {missing}") from None
            what = f"pump at {fin_hz / 1e6:.0f} MHz, {temp_c:g} C and {vctl_v:.3f} V"
            shares = _shares(shares, what)
            if len(error_s) != len(charge_c):
                raise ParameterError(f"{what} needs one charge for each error")
            if np.any(np.diff(error_s) <= 0):
                raise ParameterError(f"{what}: error_s must rise")
            if not (error_s[0] < 0 < error_s[-1]):
                raise ParameterError(f"{what}: error_s must span zero")
            below = np.nonzero(error_s < 0)[0][-1]
            above = np.nonzero(error_s > 0)[0][0]
            if charge_c[below] <= charge_c[above]:
                raise ParameterError(f"{what} corrects the wrong way near lock")
            if (temp_c, fin_hz, vctl_v) in self.curves:
                raise ParameterError(f"{what} is given twice")
            self.curves[(temp_c, fin_hz, vctl_v)] = (error_s, Curve(error_s, charge_c), shares)
        self.temps_c = sorted({key[0] for key in self.curves})
        self.frequencies_hz = sorted({key[1] for key in self.curves})
        self.vctls_v = {}
        for temp_c in self.temps_c:
            self.vctls_v[temp_c] = sorted({key[2] for key in self.curves if key[0] == temp_c})
            for fin_hz in self.frequencies_hz:
                for vctl_v in self.vctls_v[temp_c]:
                    if (temp_c, fin_hz, vctl_v) not in self.curves:
                        raise ParameterError(f"pump table has no row at {fin_hz / 1e6:.0f} MHz, {temp_c:g} C "
                                             f"and {vctl_v:.3f} V")
        scale = params.get("pump_band_scale")
        self.band_scale = None
        if scale is not None:
            self.band_scale = _numbers(scale, "pump_band_scale", least=1)
            if np.any(self.band_scale <= 0):
                raise ParameterError("pump_band_scale must be positive")

    def _rows(self, vctl_v, fin_hz, temp_c):
        """Rows around a point and their weights, linear in temperature and period between the
        tables and in vctl within each temperature's."""
        first, second, weight_f = period_weight(fin_hz, self.frequencies_hz)
        cold, hot, weight_t = linear_weight(temp_c, self.temps_c)
        rows = []
        for temp_index, temp_share in ((cold, 1.0 - weight_t), (hot, weight_t)):
            if not temp_share:
                continue
            table_c = self.temps_c[temp_index]
            vctls_v = self.vctls_v[table_c]
            low, high, weight_v = linear_weight(vctl_v, vctls_v)
            for vctl_index, vctl_share in ((low, 1.0 - weight_v), (high, weight_v)):
                for frequency_index, frequency_share in ((first, 1.0 - weight_f), (second, weight_f)):
                    share = temp_share * vctl_share * frequency_share
                    if share:
                        key = (table_c, self.frequencies_hz[frequency_index], vctls_v[vctl_index])
                        rows.append((self.curves[key], share))
        return rows

    def shares(self, vctl_v, fin_hz, temp_c):
        """Late-charge shares g_0, g_1, ... at a point, summing to 1."""
        result = []
        for (_, _, shares), weight in self._rows(vctl_v, fin_hz, temp_c):
            result.extend([0.0] * (len(shares) - len(result)))
            for lag, share in enumerate(shares):
                result[lag] += weight * share
        return result

    def charge_c(self, error_s, vctl_v, fin_hz, temp_c, band=0):
        """Charge per cycle, held at the largest fitted errors where the pump saturates."""
        total = 0.0
        for (_, curve, _), weight in self._rows(vctl_v, fin_hz, temp_c):
            total += weight * curve(error_s)
        if self.band_scale is not None:
            total *= self.band_scale[min(band, len(self.band_scale) - 1)]
        return total


class LoopCap:
    """Capacitance on vctl against temperature."""

    def __init__(self, params):
        rows = params.get("loop_cap")
        if not isinstance(rows, list) or not rows:
            raise ParameterError("model parameters have no loop_cap table")
        try:
            rows = sorted(rows, key=lambda row: _number(row["temp_c"], "loop_cap temp_c"))
            self.caps_f = [_number(row["cap_f"], "loop_cap cap_f") for row in rows]
        except (KeyError, TypeError):
            raise ParameterError("a loop_cap row needs temp_c and cap_f") from None
        self.temps_c = [float(row["temp_c"]) for row in rows]
        if len(set(self.temps_c)) != len(self.temps_c):
            raise ParameterError("loop_cap rows repeat a temperature")
        if min(self.caps_f) <= 0:
            raise ParameterError("loop_cap must be positive")

    def at(self, temp_c):
        low, high, weight = linear_weight(temp_c, self.temps_c)
        return (1.0 - weight) * self.caps_f[low] + weight * self.caps_f[high]


class Window:
    """Window edges and probe voltage against temperature."""

    def __init__(self, params):
        rows = params.get("window")
        if rows is None:
            rows = [{"temp_c": params["temp_c"], "vlo_v": params["vlo_v"], "vhi_v": params["vhi_v"],
                     "vprobe_v": params.get("vprobe_v")}]
        if not isinstance(rows, list) or not rows:
            raise ParameterError("window must be a list of rows")
        rows = sorted(rows, key=lambda row: _number(row.get("temp_c"), "window temp_c"))
        self.temps_c = [float(row["temp_c"]) for row in rows]
        if len(set(self.temps_c)) != len(self.temps_c):
            raise ParameterError("window rows repeat a temperature")
        self.edges = {}
        for key in ("vlo_v", "vhi_v"):
            self.edges[key] = [_number(row.get(key), f"window {key}") for row in rows]
        probes = [row.get("vprobe_v") for row in rows]
        if all(probe is None for probe in probes):
            self.edges["vprobe_v"] = None
        else:
            self.edges["vprobe_v"] = [_number(probe, "window vprobe_v") for probe in probes]

    def at(self, temp_c):
        low, high, weight = linear_weight(temp_c, self.temps_c)
        result = {}
        for key, values in self.edges.items():
            result[key] = None if values is None else (1.0 - weight) * values[low] + weight * values[high]
        return result


def monitor_offsets_v(params):
    """Where the window monitor's flags change, against the window edges at the corner's temperature."""
    offsets = []
    for key, edge in (("monitor_lo_v", "vlo_v"), ("monitor_hi_v", "vhi_v")):
        value = params.get(key)
        offsets.append(0.0 if value is None else _number(value, key) - params[edge])
    return offsets


class Clamp:
    """Current that ctl_reset drives into vctl, and the voltage it settles at, against temperature.

    Without a fitted current table the clamp slews at the fitted rates. The table is taken at the
    corner's temperature and moves with the reference edge of the window (vprobe, else vlo)."""

    def __init__(self, params, window):
        self.window = window
        self.reference = "vlo_v" if window.edges["vprobe_v"] is None else "vprobe_v"
        self.reference_corner_v = window.at(params["temp_c"])[self.reference]
        self.slew_up_v_per_s = float(params.get("clamp_slew_up_v_per_s", params["clamp_slew_v_per_s"]))
        self.slew_down_v_per_s = float(params.get("clamp_slew_down_v_per_s", params["clamp_slew_v_per_s"]))
        table = params.get("clamp")
        self.current = None
        self.target_corner_v = self.reference_corner_v
        if table is not None:
            vctl_v = _numbers(table.get("vctl_v"), "clamp vctl_v", least=3)
            current_a = _numbers(table.get("current_a"), "clamp current_a", least=3)
            if len(vctl_v) != len(current_a) or np.any(np.diff(vctl_v) <= 0):
                raise ParameterError("the clamp table needs rising vctl_v and one current for each")
            self.current = Curve(vctl_v, current_a)
            self.target_corner_v = _number(params.get("clamp_target_v"), "clamp_target_v")

    def shift_v(self, temp_c):
        return self.window.at(temp_c)[self.reference] - self.reference_corner_v

    def target_v(self, temp_c):
        return self.target_corner_v + self.shift_v(temp_c)

    def next_vctl_v(self, vctl_v, period_s, loop_cap_f, temp_c):
        """vctl after one reference cycle of ctl_reset, never past the target."""
        target_v = self.target_v(temp_c)
        if self.current is None:
            rate = self.slew_up_v_per_s if target_v > vctl_v else -self.slew_down_v_per_s
        else:
            rate = self.current(vctl_v - self.shift_v(temp_c)) / loop_cap_f
        moved_v = vctl_v + rate * period_s
        if (moved_v - target_v) * (vctl_v - target_v) <= 0:
            return target_v
        return moved_v


class SkewTable:
    """Short flop skew against temperature."""

    def __init__(self, params):
        rows = params.get("skew") or [{"temp_c": params["temp_c"], "skew_s": params["skew_s"]}]
        rows = sorted(rows, key=lambda row: _number(row.get("temp_c"), "skew temp_c"))
        self.temps_c = [float(row["temp_c"]) for row in rows]
        self.skews_s = [_number(row.get("skew_s"), "skew_s") for row in rows]

    def at(self, temp_c):
        low, high, weight = linear_weight(temp_c, self.temps_c)
        return (1.0 - weight) * self.skews_s[low] + weight * self.skews_s[high]


def fold_error_s(delay_s, period_s):
    """Phase error as the sampler sees it, folded into one period around half a period."""
    return delay_s % period_s - period_s / 2


def late_in_period(phase_s, period_s):
    """1 when an edge at this phase rises in the second half of the reference period."""
    return int((phase_s % period_s) > period_s / 2)


def tap_flags(delay_s, period_s, skew_s):
    """Harmonic flags of taps 1 to 3 and the short flag, sampled on the reference rising edge."""
    harm = tuple(late_in_period(tap * delay_s / 4, period_s) for tap in (1, 2, 3))
    short = late_in_period(delay_s + period_s / 2 + skew_s, period_s)
    return harm, short


def correction_bandwidth_hz(correction, fin_hz):
    """-3 dB frequency of the sampled first-order loop a / (z - 1 + a)."""
    if not 0 < correction < 2:
        raise ValueError(f"a correction of {correction} per cycle is not a stable loop")
    cosine = (2 - 2 * correction - correction ** 2) / (2 * (1 - correction)) if correction != 1 else -math.inf
    if correction > 1 or cosine <= -1:
        return fin_hz / 2
    return fin_hz * math.acos(cosine) / (2 * math.pi)


class Dll:
    """The loop one reference cycle at a time, with ctl_reset and band from the logic."""

    def __init__(self, params, fin_hz, vctl_v, temp_c=None):
        tables = tables_for(params)
        self.params = params
        self.line = tables["line"]
        self.pump = tables["pump"]
        self.window = tables["window"]
        self.skew = tables["skew"]
        self.clamp = tables["clamp"]
        self.loop_cap = tables["loop_cap"]
        self.vdd_v = float(params["vdd_v"])
        self.late_charge = True
        self.arriving_c = []
        self.charge_c = 0.0
        self.band = 0
        self.vctl_v = float(vctl_v)
        self.set_temperature(params["temp_c"] if temp_c is None else temp_c)
        self.set_frequency(fin_hz)

    def set_temperature(self, temp_c):
        self.temp_c = float(temp_c)
        edges = self.window.at(self.temp_c)
        self.vlo_v = edges["vlo_v"]
        self.vhi_v = edges["vhi_v"]
        self.vprobe_v = edges["vprobe_v"]
        low_offset_v, high_offset_v = monitor_offsets_v(self.params)
        self.monitor_lo_v = self.vlo_v + low_offset_v
        self.monitor_hi_v = self.vhi_v + high_offset_v
        self.skew_s = self.skew.at(self.temp_c)
        self.loop_cap_f = self.loop_cap.at(self.temp_c)
        if hasattr(self, "period_s"):
            self._sample()

    def set_frequency(self, fin_hz):
        if fin_hz <= 0:
            raise ValueError("the reference frequency must be positive")
        self.fin_hz = float(fin_hz)
        self.period_s = 1.0 / self.fin_hz
        self._sample()

    def clamp_target_v(self):
        return self.clamp.target_v(self.temp_c)

    def _sample(self):
        """Line delay, error and flags for the present vctl and band."""
        self.delay_s = self.line.delay_s(self.vctl_v, self.band, self.fin_hz, self.temp_c)
        self.error_s = fold_error_s(self.delay_s, self.period_s)
        self.unfolded_error_s = self.delay_s - self.period_s / 2
        self.harm, self.short = tap_flags(self.delay_s, self.period_s, self.skew_s)
        self.at_lo = int(self.vctl_v <= self.monitor_lo_v)
        self.at_hi = int(self.vctl_v >= self.monitor_hi_v)

    def step(self, ctl_reset, band):
        """Advance one reference cycle.

        vctl is what the line sees at the next compared edge. Charge that the pump delivers after
        that edge has passed the stages waits in arriving_c for the edges that follow. With
        late_charge False, a cycle's whole charge reaches the next edge."""
        self.band = int(band)
        self._sample()

        # clamp slews towards its target, and the pump is off
        if ctl_reset:
            self.arriving_c = []
            self.charge_c = 0.0
            self.vctl_v = self.clamp.next_vctl_v(self.vctl_v, self.period_s, self.loop_cap_f, self.temp_c)

        # pump charge reaches the line over the next cycles in its late-charge shares
        else:
            self.charge_c = self.pump.charge_c(self.error_s, self.vctl_v, self.fin_hz, self.temp_c, self.band)
            shares = self.pump.shares(self.vctl_v, self.fin_hz, self.temp_c) if self.late_charge else [1.0]
            self.arriving_c.extend([0.0] * (len(shares) - len(self.arriving_c)))
            for lag, share in enumerate(shares):
                self.arriving_c[lag] += share * self.charge_c
            arrived_c = self.arriving_c.pop(0)
            self.vctl_v = min(max(self.vctl_v + arrived_c / self.loop_cap_f, 0.0), self.vdd_v)

        self._sample()
        return self.error_s
