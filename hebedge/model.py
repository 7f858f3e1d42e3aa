# ============================================================================
# model.py    phase-domain model of the hebedge loop
# ============================================================================

import itertools
import math
import random
from bisect import bisect_right
from dataclasses import dataclass

import numpy as np

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

PATTERNS            = {1: (4, 16, 4, 4, 16, 4), 0: (3, 12, 3, 3, 12, 3)}
EDGE_DEGREES        = (0, 30, 150, 180, 210, 330)
EDGE_SOURCES        = ((0, "rise"), (1, "rise"), (1, "fall"), (0, "fall"), (2, "fall"), (2, "rise"))
COMPARATORS         = ("zero", "high", "low")
RISING_EDGE         = (0, 1, 5)
FALLING_EDGE        = (3, 2, 4)
BANDS               = 8
TRIM_NOMINAL        = 64
TRIM_MAX            = 127
# Passes of calibration at most, as the RTL counts them (PASS_LIMIT of its
# package). On the self-test parameters of the sign-off run of commit 0136d0d,
# at the comparator noise budget, the model's calibrations ended in 2 to 5
# passes or dithered: a code that moves between two neighbours on every pass
# ends on one of them at the limit.
PASS_LIMIT          = 8
WINDOW_CYCLES       = 256
SEARCH_TARGET       = 256
LOCK_LIMIT_S        = 100e-12
SETTLED_CYCLES      = 20         # last reference cycles of a lock-time run, which must hold the lock
SPUR_HARMONICS      = 24
BB_CLOCK_TO_Q_S     = 0.15e-9
ICP_CODE_NOMINAL    = 1
DETECTOR_SPAN_S     = 50e-12     # skew either side of balance over which the detector gain is taken
DETECTOR_VCTRL_V    = 0.85       # control voltage of the charge against skew measurement

# Input-referred comparator noise seen by the samplers where the parameters
# carry no noise measurement. It is the budget of the architecture.
COMPARATOR_NOISE_V  = 0.3e-3

# Preset hold before release, as the RTL holds it. C1 charges toward the tap
# through R1, the tap select tree and the ladder, with the time constant of the
# slowest corner (ss_hot, still 36% of a tap step short after 16 cycles), so
# 64 cycles leave 1.7% of the step.
PRESET_CYCLES       = 64
PRESET_TAU_S        = 0.78e-6

# Count thresholds of the preset tap, low to high: a count below the first
# takes tap 3, below the second tap 2, below the third tap 1, otherwise tap 0.
# They come from tap_thresholds() over the tuning curves of every band at tt,
# ss_hot and ff_cold with the taps at 75, 85, 96 and 114 ladder units. The
# RTL must hold the same three numbers for both modes.
TAP_THRESHOLDS      = (238, 248, 264)

# The first lock after power-up comes before calibration, so it runs with every
# trim at its reset code, the reference at its largest amplitude and a 3-sigma
# comparator offset.
FIRST_LOCK_VPP      = 0.96
FIRST_LOCK_SIGMAS   = 3


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass
class Parameters:
    corner: str
    vdd: float
    reference_hz: float
    coupling_gain: float
    shift_v: float
    trim_step_v: tuple
    threshold_error_v: tuple
    delay_rise_s: tuple
    delay_fall_s: tuple
    icp_vctrl_v: tuple
    icp_up_a: tuple
    icp_dn_a: tuple
    pfd_reset_s: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    bands: dict
    sampler_offset_s: float
    divider_delay_s: float
    comparator_sigma_v: float
    taps_v: tuple
    pfd_skew_s: tuple = None
    pfd_charge_c: tuple = None
    restart_delay_s: tuple = None
    restart_sweep: tuple = None
    noise: object = None

    def __post_init__(self):
        check(self)


def _finite(name, value, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise ModelError(f"{name} must be {'positive' if positive else 'finite'}, not {value}")
    return value


def _triple(name, values, count=3, positive=False):
    if values is None or len(values) != count:
        raise ModelError(f"{name} must hold {count} values")
    return tuple(_finite(f"{name}[{n}]", value, positive) for n, value in enumerate(values))


def _sweep(sweep):
    if isinstance(sweep, (str, bytes)) or not hasattr(sweep, "__len__") or len(sweep) != len(PATTERNS):
        raise ModelError(f"restart_sweep must hold the points of {len(PATTERNS)} modes")
    for mode in sorted(PATTERNS):
        points = sweep[mode]
        if isinstance(points, (str, bytes)) or not hasattr(points, "__len__") or not len(points):
            raise ModelError(f"restart_sweep of mode {mode} holds no point")
        fractions = []
        for n, point in enumerate(points):
            name = f"restart_sweep[{mode}][{n}]"
            if isinstance(point, (str, bytes)) or not hasattr(point, "__len__"):
                raise ModelError(f"{name} must hold fraction, edge0_s and release_s")
            fraction, _, _ = _triple(name, point)
            if not 0 <= fraction < 1:
                raise ModelError(f"{name} has fraction {fraction}, outside 0 to 1")
            fractions.append(fraction)
        if any(b <= a for a, b in zip(fractions, fractions[1:])):
            raise ModelError(f"restart_sweep of mode {mode} must rise in fraction")


def check(parameters):
    """Refuse parameters that the model cannot use."""
    p = parameters
    for name in ("vdd", "reference_hz", "coupling_gain", "shift_v", "pfd_reset_s", "r1_ohm", "c1_f", "c2_f",
                 "comparator_sigma_v"):
        _finite(name, getattr(p, name), positive=True)
    for name in ("sampler_offset_s", "divider_delay_s"):
        _finite(name, getattr(p, name))
    _triple("trim_step_v", p.trim_step_v, positive=True)
    for name in ("threshold_error_v", "delay_rise_s", "delay_fall_s"):
        _triple(name, getattr(p, name))
    _triple("icp_up_a", p.icp_up_a, positive=True)
    _triple("icp_dn_a", p.icp_dn_a, positive=True)
    vctrl = _triple("icp_vctrl_v", p.icp_vctrl_v)
    if not vctrl[0] < vctrl[1] < vctrl[2]:
        raise ModelError("icp_vctrl_v must increase")
    _triple("taps_v", p.taps_v, count=4, positive=True)
    if (p.pfd_skew_s is None) != (p.pfd_charge_c is None):
        raise ModelError("pfd_skew_s and pfd_charge_c come together")
    if p.pfd_skew_s is not None:
        skews = _triple("pfd_skew_s", p.pfd_skew_s, count=len(p.pfd_skew_s))
        _triple("pfd_charge_c", p.pfd_charge_c, count=len(skews))
        if len(skews) < 3 or any(b <= a for a, b in zip(skews, skews[1:])):
            raise ModelError("pfd_skew_s must hold three or more rising skews")
        if not (skews[0] <= -2 * DETECTOR_SPAN_S and skews[-1] >= 2 * DETECTOR_SPAN_S):
            raise ModelError(f"pfd_skew_s must reach +-{2 * DETECTOR_SPAN_S * 1e12:.0f} ps")
    if p.restart_delay_s is not None:
        _triple("restart_delay_s", p.restart_delay_s, count=len(PATTERNS))
    if p.restart_sweep is not None:
        _sweep(p.restart_sweep)
    if not isinstance(p.bands, dict):
        raise ModelError("bands must be a dict keyed by (mode, band)")
    for mode in PATTERNS:
        for band in range(BANDS):
            if (mode, band) not in p.bands:
                raise ModelError(f"no tuning curve for mode {mode}, band {band}")
            volts, hertz = (np.asarray(a, dtype=float) for a in p.bands[(mode, band)])
            if volts.ndim != 1 or volts.shape != hertz.shape or volts.size < 2:
                raise ModelError(f"tuning curve of mode {mode}, band {band} needs matching arrays of two or more points")
            if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz))):
                raise ModelError(f"tuning curve of mode {mode}, band {band} is not finite")
            if np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0) or hertz[0] <= 0:
                raise ModelError(f"tuning curve of mode {mode}, band {band} must increase in both axes")
    return p


def target_hz(parameters, mode):
    return parameters.reference_hz * sum(PATTERNS[mode])


# ----------------------------------------------------------------------------
# Reference edges
# ----------------------------------------------------------------------------

def threshold_levels(parameters, trims, offsets_v):
    """Source level at which each comparator decides, x_c = (B_c + e_c + (code_c - 64) q_c + o_c) / g_c.

    Each comparator decides at VCM on its own copy of the sine, biased at VCM, VCM - S or VCM + S, so
    B_c is 0, +S and -S.
    """
    p = parameters
    bias = (0.0, p.shift_v, -p.shift_v)
    return tuple((bias[c] + p.threshold_error_v[c] + (trims[c] - TRIM_NOMINAL) * p.trim_step_v[c] + offsets_v[c])
                 / p.coupling_gain for c in range(3))


def edge_offsets(parameters, amplitude_vpp, trims, offsets_v):
    """REFM instant of each edge within the source cycle, t_k = theta_k / (2 pi f_ref) + delay.

    theta is asin(x / (A/2)) for a rising crossing and pi - asin(x / (A/2)) for a falling one (the -A/2
    rise sits at 2 pi + asin). An edge whose comparator never crosses is None.
    """
    p = parameters
    omega = 2 * math.pi * p.reference_hz
    levels = threshold_levels(p, trims, offsets_v)
    half = amplitude_vpp / 2
    times = []
    for comparator, direction in EDGE_SOURCES:
        ratio = levels[comparator] / half
        if abs(ratio) >= 1:
            times.append(None)
            continue
        angle = math.asin(ratio)
        if direction == "fall":
            angle = math.pi - angle
            delay = p.delay_fall_s[comparator]
        else:
            angle = angle + 2 * math.pi if comparator == 2 else angle
            delay = p.delay_rise_s[comparator]
        times.append(angle / omega + delay)
    return tuple(times)


def comparator_noise(parameters):
    """Input-referred noise of each comparator, from the measured edge jitter at 0.8 Vpp where there is one."""
    measured = getattr(parameters.noise, "comparator_sigma_s", None)
    if measured is None:
        return (COMPARATOR_NOISE_V,) * 3
    slope = parameters.coupling_gain * 2 * math.pi * parameters.reference_hz * 0.4
    return tuple(float(sigma) * slope * math.cos(math.radians(angle)) for sigma, angle in zip(measured, (0, 30, 30)))


def edge_noise(parameters, amplitude_vpp, trims, offsets_v, noise_v=None):
    """Edge time noise sigma_k = v_n / (g_c 2 pi f_ref (A/2) cos theta_k) of the comparator noise v_n."""
    noise_v = comparator_noise(parameters) if noise_v is None else (noise_v,) * 3
    p = parameters
    levels = threshold_levels(p, trims, offsets_v)
    half = amplitude_vpp / 2
    found = []
    for comparator, _ in EDGE_SOURCES:
        ratio = levels[comparator] / half
        slope = p.coupling_gain * 2 * math.pi * p.reference_hz * half * math.sqrt(max(1 - ratio * ratio, 0.0))
        found.append(noise_v[comparator] / slope if slope > 0 else math.inf)
    return tuple(found)


# ----------------------------------------------------------------------------
# Tuning curve and pump
# ----------------------------------------------------------------------------

class Tuning:
    """Piecewise-linear f(v) through the measured points, extended by the end segments."""

    def __init__(self, volts, hertz):
        volts = [float(v) for v in volts]
        hertz = [float(f) for f in hertz]
        self.volts = volts
        self.inner = volts[1:-1]
        self.slope = [(hertz[n + 1] - hertz[n]) / (volts[n + 1] - volts[n]) for n in range(len(volts) - 1)]
        self.intercept = [hertz[n] - self.slope[n] * volts[n] for n in range(len(volts) - 1)]
        self.floor = 0.05 * hertz[0]

    def segment(self, v):
        return bisect_right(self.inner, v)

    def frequency(self, v):
        n = bisect_right(self.inner, v)
        return max(self.intercept[n] + self.slope[n] * v, self.floor)

    def gain(self, v):
        return self.slope[bisect_right(self.inner, v)]

    def voltage(self, f):
        for n in range(len(self.slope)):
            v = (f - self.intercept[n]) / self.slope[n]
            if n == len(self.slope) - 1 or v <= self.volts[n + 1]:
                if n == 0 or v >= self.volts[n]:
                    return v
        return (f - self.intercept[-1]) / self.slope[-1]


def restart_delay(parameters, mode):
    """Capturing VCO rise to edge 0 of the restarted pattern (negative where edge 0 sits on the rise before
    the capture), as the block measurement works it back from edge 1; the divider delay without a measurement."""
    if parameters.restart_delay_s is None:
        return parameters.divider_delay_s
    return float(parameters.restart_delay_s[mode])


def restart_timing(parameters, mode, fraction, vco_hz=None):
    """(edge0_s, release_s) of a restart whose capturing VCO rise comes `fraction` of a VCO cycle after
    the REF0 rise, both from that VCO rise: edge 0 of the restarted pattern, and the rise of the divider's
    PFD enable.

    They come from the point of restart_sweep nearest in fraction, measured round the cycle because
    fraction wraps at 1 (the lower fraction on a tie). Parameters without a sweep take edge 0 from
    restart_delay() and the release one VCO cycle (at vco_hz, the mode's target if not given) plus the
    divider delay after the capture. That is where the FBCLK fall released the PFD before the divider
    had a release latch, and it keeps the older parameter sets working.
    """
    fraction = _finite("restart fraction", fraction)
    if not 0 <= fraction <= 1:
        raise ModelError(f"restart fraction {fraction} is outside 0 to 1")
    if mode not in PATTERNS:
        raise ModelError(f"no mode {mode!r}")
    if parameters.restart_sweep is None:
        frequency = target_hz(parameters, mode) if vco_hz is None else _finite("vco_hz", vco_hz, positive=True)
        return restart_delay(parameters, mode), 1 / frequency + parameters.divider_delay_s
    points = parameters.restart_sweep[mode]

    def distance(point):
        gap = abs(float(point[0]) - fraction) % 1
        return min(gap, 1 - gap)

    nearest = min(points, key=distance)
    return float(nearest[1]), float(nearest[2])


def pump_currents(parameters, vctrl, icp=ICP_CODE_NOMINAL):
    """Up and down currents at vctrl, held at the end values outside the measured points, scaled by (icp + 1)/2."""
    p = parameters
    scale = (icp + 1) / (ICP_CODE_NOMINAL + 1)
    volts = p.icp_vctrl_v
    up = float(np.interp(vctrl, volts, p.icp_up_a))
    dn = float(np.interp(vctrl, volts, p.icp_dn_a))
    return scale * up, scale * dn


# ----------------------------------------------------------------------------
# Detector charge against skew
# ----------------------------------------------------------------------------

def event_charge(parameters, skew_s, vctrl=DETECTOR_VCTRL_V, icp=ICP_CODE_NOMINAL):
    """Net charge of one edge pair in the event model: up for max(s, 0) + t_r, dn for max(-s, 0) + t_r."""
    up, dn = pump_currents(parameters, vctrl, icp)
    reset = parameters.pfd_reset_s
    skew = np.asarray(skew_s, dtype=float)
    return up * (np.maximum(skew, 0) + reset) - dn * (np.maximum(-skew, 0) + reset)


def excess_charge(parameters):
    """Measured charge of an edge pair less the event model's at the nominal pump code, as (skews, charges),
    or None without a measurement. The loop scales it with its pump code and holds its end values outside
    the measured skews."""
    p = parameters
    if p.pfd_skew_s is None:
        return None
    skews = np.asarray(p.pfd_skew_s, dtype=float)
    return skews, np.asarray(p.pfd_charge_c, dtype=float) - event_charge(p, skews)


def detector_balance(parameters):
    """Skew at which the measured charge of an edge pair crosses zero (the event model's without a measurement)."""
    p = parameters
    if p.pfd_skew_s is None:
        up, dn = pump_currents(p, DETECTOR_VCTRL_V)
        return p.pfd_reset_s * (dn - up) / up
    skews = np.asarray(p.pfd_skew_s, dtype=float)
    charges = np.asarray(p.pfd_charge_c, dtype=float)
    above = charges >= 0
    crossing = np.nonzero(~above[:-1] & above[1:])[0]
    if crossing.size != 1 or np.any(above[:-1] & ~above[1:]):
        raise ModelError("measured edge-pair charge does not cross zero once, rising")
    n = int(crossing[0])
    return float(skews[n] - charges[n] * (skews[n + 1] - skews[n]) / (charges[n + 1] - charges[n]))


def detector_gain(parameters, vctrl, icp=ICP_CODE_NOMINAL):
    """Charge per second of skew near lock: the measured slope over +-DETECTOR_SPAN_S around the balance,
    scaled by the pump current at vctrl against that at the measurement, or the mean pump current."""
    p = parameters
    up, dn = pump_currents(p, vctrl, icp)
    static = (up + dn) / 2
    if p.pfd_skew_s is None:
        return static
    balance = detector_balance(p)
    skews = np.asarray(p.pfd_skew_s, dtype=float)
    charges = np.asarray(p.pfd_charge_c, dtype=float)
    ends = np.interp([balance - DETECTOR_SPAN_S, balance + DETECTOR_SPAN_S], skews, charges)
    slope = (ends[1] - ends[0]) / (2 * DETECTOR_SPAN_S)
    up0, dn0 = pump_currents(p, DETECTOR_VCTRL_V)
    return slope * static / ((up0 + dn0) / 2)


# ----------------------------------------------------------------------------
# Event model
# ----------------------------------------------------------------------------

GAUSS_POINTS, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(5)
GAUSS = tuple(zip(GAUSS_POINTS.tolist(), GAUSS_WEIGHTS.tolist()))
NEVER = math.inf


class Loop:
    """The loop advanced event by event between REFM instants.

    Filter state is the mean voltage vbar = Q/(C1 + C2) and u = v_C2 - v_C1. For a constant pump current I
    over s seconds, vbar(s) = vbar + I s/(C1 + C2) and u(s) = u_inf + (u - u_inf) exp(-s/tau), with
    tau = R1 C1 C2/(C1 + C2) and u_inf = I R1 C1/(C1 + C2), and vctrl = vbar + u C1/(C1 + C2).
    VCO phase is the integral of f(vctrl) over that trajectory, in closed form while vctrl stays on one
    segment of the tuning curve and by Gauss-Legendre points otherwise.
    """

    def __init__(self, parameters, mode, band, vctrl, trims=(TRIM_NOMINAL,) * 3, amplitude_vpp=0.8,
                 offsets_v=(0.0, 0.0, 0.0), divider_phase=0.0, icp=ICP_CODE_NOMINAL):
        p = self.parameters = parameters
        self.period = 1 / p.reference_hz
        self.tau = p.r1_ohm * p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
        self.total_f = p.c1_f + p.c2_f
        self.share = p.c1_f / self.total_f
        self.r_eff = p.r1_ohm * self.share
        self.amplitude_vpp = amplitude_vpp
        self.offsets_v = tuple(offsets_v)
        self.trims = tuple(trims)
        self.mode = mode
        self.band = band
        self.icp = icp
        self.tuning = Tuning(*parameters.bands[(mode, band)])
        self.fixed_hz = None
        self.reference_present = True
        self.divider_running = True
        self.preset = False
        self.enabled = True
        self.enable_at = NEVER
        self.armed = False
        self.released_at = NEVER
        self.restarted_at = NEVER
        self.release_instant = NEVER
        self.excess = excess_charge(p)
        self.shift_s = 0.0
        self.shift_from = NEVER

        # Filter, VCO and PFD state
        self.vbar = vctrl
        self.u = 0.0
        self.current = 0.0
        self.up = self.dn = False
        self.up_at = self.dn_at = NEVER
        self.up_edge = self.dn_edge = None
        self.reset_at = NEVER

        # PFD pairs (up_at, REFM edge, dn_at, DIV edge), logged only where a driver sets a list
        self.pair_log = None

        # Reference timing
        self.cycle_count = 0
        self._offsets = None
        start = self.offsets()[0] or 0.0
        self.t = start

        # Divider placed divider_phase reference cycles ahead of the REF0 rise, DIV less its delay
        self.pattern = PATTERNS[mode]
        frequency = self.tuning.frequency(vctrl)
        position = (divider_phase * sum(self.pattern) + p.divider_delay_s * frequency) % sum(self.pattern)
        index = 0
        while position >= self.pattern[index]:
            position -= self.pattern[index]
            index += 1
        self.index = index
        self.phase = position
        self.target = float(self.pattern[index])
        self.last_rise = start - position / frequency + p.divider_delay_s
        self.div_at = self.last_rise if self.last_rise > start else NEVER
        self.mid_at = start + (self.target / 2 - position) / frequency
        self.cycles = position

        # Logs read by the drivers
        self.ref_log = []
        self.div_log = []
        self.bb_log = []
        self.idx_log = []

        # The REF0 rise at the start is edge 0 of cycle 0, and a DIV rise already past is taken as its partner
        if self.offsets()[0] is not None:
            if self.div_at != NEVER:
                self._reference(0)
            else:
                self.div_log.append((self.last_rise, self.index))
                self.ref_log.append((start, 0))
                self.bb_log.append((start, 0, *self._sample(start)))

    # Reference edges

    def offsets(self):
        if self._offsets is None:
            self._offsets = edge_offsets(self.parameters, self.amplitude_vpp, self.trims, self.offsets_v)
            self.edge_noise_s = edge_noise(self.parameters, self.amplitude_vpp, self.trims, self.offsets_v)
        return self._offsets

    def late_probability(self, k, margin):
        """Chance that sampler noise leaves bb = 1 for edge k at a margin, Phi(margin / sigma_k)."""
        sigma = self.edge_noise_s[k] if k is not None else 0.0
        if sigma <= 0 or not math.isfinite(margin):
            return 1.0 if margin >= 0 else 0.0
        return 0.5 * (1 + math.erf(margin / (sigma * math.sqrt(2))))

    def set_trims(self, trims):
        trims = tuple(trims)
        if trims != self.trims:
            self.trims = trims
            self._offsets = None

    def set_offsets(self, offsets_v):
        offsets_v = tuple(offsets_v)
        if offsets_v != self.offsets_v:
            self.offsets_v = offsets_v
            self._offsets = None

    # Filter and VCO state

    @property
    def vctrl(self):
        return self.vbar + self.share * self.u

    def frequency(self):
        return self.fixed_hz if self.fixed_hz is not None else self.tuning.frequency(self.vctrl)

    def set_band(self, mode, band):
        if (mode, band) != (self.mode, self.band):
            self.mode, self.band = mode, band
            self.tuning = Tuning(*self.parameters.bands[(mode, band)])
            self.pattern = PATTERNS[mode]

    def hold(self, vctrl):
        """Preset: both capacitors at vctrl, pump off."""
        self.vbar = vctrl
        self.u = 0.0
        self.current = 0.0

    def _pump(self):
        if self.preset or not self.enabled or self.fixed_hz is not None or not (self.up or self.dn):
            self.current = 0.0
            return
        p = self.parameters
        volts = p.icp_vctrl_v
        v = min(max(self.vbar + self.share * self.u, volts[0]), volts[2])
        n = 0 if v < volts[1] else 1
        x = (v - volts[n]) / (volts[n + 1] - volts[n])
        scale = (self.icp + 1) / (ICP_CODE_NOMINAL + 1)
        up = p.icp_up_a[n] + x * (p.icp_up_a[n + 1] - p.icp_up_a[n]) if self.up else 0.0
        dn = p.icp_dn_a[n] + x * (p.icp_dn_a[n + 1] - p.icp_dn_a[n]) if self.dn else 0.0
        self.current = scale * (up - dn)

    # Integration between events

    def _gain(self, s):
        """VCO cycles gained over s seconds, with the filter state at the end."""
        current = self.current
        tau = self.tau
        decay = math.exp(-s / tau)
        vbar0 = self.vbar
        share = self.share
        if current == 0.0:
            u1 = self.u * decay
            if self.fixed_hz is not None:
                return self.fixed_hz * s, vbar0, u1
            tuning = self.tuning
            inner = tuning.inner
            v0 = vbar0 + share * self.u
            segment = bisect_right(inner, v0)
            if segment == bisect_right(inner, vbar0 + share * u1):
                area = vbar0 * s + share * self.u * tau * (1 - decay)
                return tuning.intercept[segment] * s + tuning.slope[segment] * area, vbar0, u1
            return self._gain_points(s), vbar0, u1
        total = self.total_f
        u_inf = current * self.r_eff
        du = self.u - u_inf
        vbar1 = vbar0 + current * s / total
        u1 = u_inf + du * decay
        if self.fixed_hz is not None:
            return self.fixed_hz * s, vbar1, u1
        v0 = vbar0 + share * self.u
        v1 = vbar1 + share * u1
        tuning = self.tuning
        inner = tuning.inner
        segment = bisect_right(inner, v0)
        same = segment == bisect_right(inner, v1)
        if same and du != 0.0:
            slope0 = current / total - share * du / tau
            slope1 = current / total - share * du * decay / tau
            if slope0 * slope1 < 0:
                turn = -tau * math.log(current * tau / (total * share * du))
                vt = vbar0 + current * turn / total + share * (u_inf + du * math.exp(-turn / tau))
                same = bisect_right(inner, vt) == segment
        if same:
            area = vbar0 * s + current * s * s / (2 * total) + share * (u_inf * s + du * tau * (1 - decay))
            return tuning.intercept[segment] * s + tuning.slope[segment] * area, vbar1, u1
        return self._gain_points(s), vbar1, u1

    def _gain_points(self, s):
        pieces = 4
        width = s / pieces
        current = self.current
        u_inf = current * self.r_eff
        du = self.u - u_inf
        total = 0.0
        for piece in range(pieces):
            middle = (piece + 0.5) * width
            for x, w in GAUSS:
                sigma = middle + x * width / 2
                v = self.vbar + current * sigma / self.total_f + self.share * (u_inf + du * math.exp(-sigma / self.tau))
                total += w * width / 2 * self.tuning.frequency(v)
        return total


    def _frequency_at(self, vbar, u):
        if self.fixed_hz is not None:
            return self.fixed_hz
        return self.tuning.frequency(vbar + self.share * u)

    # Events

    def _vco_edge(self):
        """The divider reaches the end of its count: DIV rises after the divider delay, IDX moves at mid-gap."""
        p = self.parameters
        self.phase -= self.target
        self.index = (self.index + 1) % 6
        self.target = float(self.pattern[self.index])
        frequency = self._frequency_at(self.vbar, self.u)
        self.div_at = self.t + p.divider_delay_s
        self.mid_at = self.t + self.target / 2 / frequency
        self.idx_log.append((self.mid_at, (self.index + 1) % 6))

    def _sample(self, t):
        """Sampler of the present IDX and its margin, t + offset - t_div; it reads 1 where the margin is not negative."""
        decide = t + self.parameters.sampler_offset_s
        if not self.divider_running:
            return self.index, -NEVER
        if self.div_at != NEVER:
            return self.index, decide - self.div_at
        if t < self.mid_at:
            return self.index, decide - self.last_rise
        ahead = t + (self.target - self.phase) / self._frequency_at(self.vbar, self.u) + self.parameters.divider_delay_s
        return (self.index + 1) % 6, decide - ahead

    def _reference(self, k):
        t = self.t
        self.ref_log.append((t, k))
        self.bb_log.append((t, k, *self._sample(t)))
        if not self.enabled or self.reset_at != NEVER or self.up:
            return
        self.up = True
        self.up_at = t
        self.up_edge = k
        if self.dn:
            self.reset_at = t + self.parameters.pfd_reset_s
        self._pump()

    def _divider(self):
        t = self.t
        self.div_at = NEVER
        self.last_rise = t
        self.div_log.append((t, self.index))
        if not self.enabled or self.reset_at != NEVER or self.dn:
            return
        self.dn = True
        self.dn_at = t
        self.dn_edge = self.index
        if self.up:
            self.reset_at = t + self.parameters.pfd_reset_s
        self._pump()

    def _reset(self):
        # The measured charge beyond the event model's lands on C2 at the reset
        if self.excess is not None and not self.preset and self.fixed_hz is None:
            scale = (self.icp + 1) / (ICP_CODE_NOMINAL + 1)
            charge = scale * float(np.interp(self.dn_at - self.up_at, *self.excess))
            self.vbar += charge / self.total_f
            self.u += charge / self.parameters.c2_f
        if self.pair_log is not None:
            self.pair_log.append((self.up_at, self.up_edge, self.dn_at, self.dn_edge))
        self.up = self.dn = False
        self.up_at = self.dn_at = NEVER
        self.reset_at = NEVER
        self._pump()

    def _enable(self):
        self.enabled = True
        self.enable_at = NEVER
        self.released_at = self.t
        self._pump()

    def arm(self):
        """pfd_arm high: the PFD opens at the last restart's release instant if that is still to come."""
        self.armed = True
        if not self.enabled and self.enable_at == NEVER and self.release_instant > self.t:
            self.enable_at = self.release_instant

    def disable(self):
        self.enabled = False
        self.armed = False
        self.enable_at = NEVER
        self.up = self.dn = False
        self.up_at = self.dn_at = NEVER
        self.reset_at = NEVER
        self._pump()

    def restart(self, fraction=None):
        """Pattern restart at the present REF0 rise, captured by the next VCO rise (or after `fraction` of a cycle).

        Edge 0 and the PFD release come from restart_timing() at that fraction. The release instant is kept,
        and an armed loop opens its PFD there.
        """
        if fraction is None:
            fraction = math.ceil(self.cycles) - self.cycles
        else:
            self.cycles = math.floor(self.cycles) + 1 - fraction
        frequency = self._frequency_at(self.vbar, self.u)
        edge0, release = restart_timing(self.parameters, self.mode, fraction, frequency)
        self.restarted_at = self.t
        self.release_instant = self.t + fraction / frequency + release
        if self.armed and not self.enabled:
            self.enable_at = self.release_instant

        # Edge 0 of the restarted pattern sits at the capture moved by edge0 less the divider delay.
        # Where that lies in the past, as on the chip, the divider gives no DIV rise for edge 0.
        ahead = fraction + (edge0 - self.parameters.divider_delay_s) * frequency
        self.div_at = NEVER
        self.idx_log = [entry for entry in self.idx_log if entry[0] <= self.t]
        self.idx_log.append((self.t, 0))
        self.divider_running = True
        if ahead > 0:
            self.index = 5
            self.phase = 0.0
            self.target = max(ahead, 1e-9)
            self.mid_at = self.t
            return

        # IDX goes to 1 without passing 0, and the divider's restart window holds FBCLK high from the
        # REF0 rise to one clock after the capture, where it falls
        self.index = 0
        self.phase = -ahead
        self.target = float(self.pattern[0])
        self.last_rise = self.t + ahead / frequency + self.parameters.divider_delay_s
        self.mid_at = self.t + (self.target / 2 + ahead) / frequency
        self.idx_log.append((self.t + (fraction + 1) / frequency + self.parameters.divider_delay_s, 1))

    # Event loop

    def run(self, stop, edges=()):
        """Advance to `stop`, handling REFM edges [(t, k)] on the way (an edge at `stop` is handled)."""
        position = 0
        count = len(edges)
        gain = self._gain
        while True:
            t_ref = edges[position][0] if position < count else NEVER
            t_next = stop
            if t_ref < t_next:
                t_next = t_ref
            if self.reset_at < t_next:
                t_next = self.reset_at
            if self.div_at < t_next:
                t_next = self.div_at
            if self.enable_at < t_next:
                t_next = self.enable_at
            span = t_next - self.t
            if span < 0:
                span = 0.0
            gained, vbar, u = gain(span)
            if self.divider_running and self.phase + gained >= self.target:
                need = self.target - self.phase
                s = span * need / gained if gained > 0 else 0.0
                for _ in range(30):
                    gained, vbar, u = gain(s)
                    error = gained - need
                    if -1e-8 < error < 1e-8:
                        break
                    s = min(max(s - error / self._frequency_at(vbar, u), 0.0), span)
                self.t += s
                self.vbar = vbar
                self.u = u
                self.cycles += gained
                self.phase = self.target
                self._vco_edge()
                continue
            self.t = t_next
            self.vbar = vbar
            self.u = u
            self.phase += gained
            self.cycles += gained
            if t_next == self.reset_at:
                self._reset()
            elif t_next == self.div_at:
                self._divider()
            elif t_next == self.enable_at:
                self._enable()
            elif t_next == t_ref:
                self._reference(edges[position][1])
                position += 1
            if t_next >= stop and position >= count:
                return

    def cycle(self):
        """One reference cycle: edges 1 to 5, then edge 0 of the next cycle, where the call ends."""
        offsets = self.offsets()
        start = self.cycle_count * self.period
        edges = []
        if self.reference_present:
            edges = [(start + offsets[k], k) for k in range(1, 6) if offsets[k] is not None]
        following = start + self.period + (offsets[0] if offsets[0] is not None else 0.0)
        if self.reference_present and offsets[0] is not None:
            edges.append((following, 0))
        if self.shift_s:
            edges = [(t + self.shift_s if t >= self.shift_from else t, k) for t, k in edges]
            following = edges[-1][0] if edges and edges[-1][1] == 0 else following
        self.run(following, edges)
        self.cycle_count += 1

    def cycles_for(self, count):
        for _ in range(count):
            self.cycle()
            self.trim_logs()

    def trim_logs(self):
        del self.ref_log[:-6], self.bb_log[:-6], self.div_log[:-6], self.idx_log[:-6]


# ----------------------------------------------------------------------------
# PFD errors
# ----------------------------------------------------------------------------

def settled_errors(loop, pending):
    """PFD errors of the REFM edges logged so far whose DIV partner can no longer come, the rest kept pending."""
    pending += loop.ref_log
    loop.ref_log.clear()
    edge = loop.t - loop.period / 12
    ready = [entry for entry in pending if entry[0] < edge]
    del pending[:len(ready)]
    found = pfd_errors(ready, loop.div_log, loop.period / 12)
    del loop.div_log[:-4]
    return found


def pfd_errors(ref_log, div_log, window):
    """Time error of each REFM edge against its nearest DIV rise, t_ref - t_div (+ = reference late)."""
    if not div_log:
        return [(t, k, math.nan) for t, k in ref_log]
    rises = [t for t, _ in div_log]
    found = []
    for t, k in ref_log:
        n = bisect_right(rises, t)
        near = [rises[m] for m in (n - 1, n) if 0 <= m < len(rises)]
        nearest = min(near, key=lambda x: abs(x - t))
        found.append((t, k, t - nearest if abs(t - nearest) <= window else math.nan))
    return found


# ----------------------------------------------------------------------------
# The chip as the control logic sees it
# ----------------------------------------------------------------------------

@dataclass
class Observation:
    events: list
    vctrl_v: float
    pfd_errors_s: tuple
    frequency_hz: float
    idx_at_ref0: int = 0
    released_at: float = None       # PFD release in this cycle, seconds after its REF0 rise
    restarted_at: float = None      # REF0 rise of the restart behind that release, on the same scale
    miscounted: int = 0             # pattern completions added (+) or dropped (-) at the FBCLK pin


DEFAULT_CONTROLS = {"band": 0, "trim": (TRIM_NOMINAL,) * 3, "tap": 1, "preset": True, "pfd_arm": False,
                    "sync": False, "icp": ICP_CODE_NOMINAL, "mode": 1, "rstb": True}


class Chip:
    """The analog part of hebedge, one REF0 period a call.

    A call applies the controls at the REF0 rise that starts it and runs to the next REF0 rise. A rise of
    sync restarts the pattern at that next rise, and the divider opens the PFD at the restart's release
    instant (restart_timing) if pfd_arm is high in that cycle. pfd_arm low shuts the PFD at once, and
    pfd_arm rising with no restart opens nothing. With preset set, the control voltage is held through
    the cycle and then moves 1 - exp(-T/PRESET_TAU_S) of the way to its tap.

    miscount() adds or drops pattern completions at the FBCLK pin, one a cycle, while the divider and
    its alignment stay as they are.
    """

    def __init__(self, parameters, mode=1, amplitude_vpp=0.8, offsets_v=(0, 0, 0), reference_phase=0.0):
        self.parameters = parameters
        self.controls = dict(DEFAULT_CONTROLS, mode=mode)
        self.loop = Loop(parameters, mode, 0, parameters.taps_v[1], amplitude_vpp=amplitude_vpp,
                         offsets_v=offsets_v, divider_phase=reference_phase / (2 * math.pi))
        self.loop.preset = True
        self.loop.disable()
        self.reference_present = True
        self.divider_stalled = False
        self.open_loop_ratio = None
        self.offsets_v = tuple(offsets_v)
        self._sync = False
        self._restart = False
        self._carry = []
        self._divider_tail = []
        self._fbclk = 0
        self._miscount = 0
        self._held = False
        self._fell_at = None
        self.comparator_noise_v = None
        self.random = random.Random(1)

    def miscount(self, completions):
        """Add (positive) or drop (negative) this many pattern completions at the FBCLK pin.

        One completion changes in each cycle that starts aligned with the PFD released, so the logic's
        count over a window is off by that number while IDX at REF0 stays 0. A drop holds FBCLK high
        from one pulse into the next, and an addition puts a short pulse in the middle of the low phase,
        so FBCLK is still high at every REF0 rise. A new call replaces what is left of the last one.
        """
        if isinstance(completions, bool) or not isinstance(completions, int):
            raise ModelError(f"completions to add or drop must be a whole number, not {completions!r}")
        self._miscount = completions

    def _apply(self, controls):
        loop = self.loop
        unknown = sorted(set(controls) - set(DEFAULT_CONTROLS))
        if unknown:
            raise ModelError(f"no such control: {', '.join(unknown)}")
        new = dict(self.controls)
        new.update(controls)
        for key in ("band", "tap", "icp", "mode"):
            new[key] = int(new[key])
        if not 0 <= new["band"] < BANDS or not 0 <= new["tap"] <= 3 or not 0 <= new["icp"] <= 3 or new["mode"] not in PATTERNS:
            raise ModelError(f"control out of range: {new}")
        trims = tuple(int(code) for code in new["trim"])
        if len(trims) != 3 or any(not 0 <= code <= TRIM_MAX for code in trims):
            raise ModelError(f"trim codes out of range: {trims}")

        loop.set_band(new["mode"], new["band"])
        loop.set_trims(trims)
        loop.set_offsets(self.offsets_v)
        loop.offsets()
        if self.comparator_noise_v is not None:
            loop.edge_noise_s = edge_noise(self.parameters, loop.amplitude_vpp, loop.trims, loop.offsets_v,
                                           self.comparator_noise_v)
        loop.icp = new["icp"]
        loop.reference_present = self.reference_present

        # Preset charges the filter toward its tap with the pump off
        if self.controls["preset"]:
            tap_v = self.parameters.taps_v[self.controls["tap"]]
            loop.hold(tap_v + (loop.vctrl - tap_v) * math.exp(-loop.period / PRESET_TAU_S))
        loop.preset = bool(new["preset"])
        if loop.preset:
            loop.hold(loop.vctrl)

        # Open-loop knob for the frequency monitor
        if self.open_loop_ratio is not None:
            loop.fixed_hz = self.open_loop_ratio * target_hz(self.parameters, new["mode"])
        else:
            loop.fixed_hz = None

        if not new["pfd_arm"]:
            loop.disable()
        elif not loop.enabled:
            loop.arm()

        running = bool(new["rstb"]) and not self.divider_stalled
        if running and not loop.divider_running:
            loop.restart()
        if not running:
            loop.divider_running = False
            loop.div_at = NEVER
            if self._fbclk and not self.divider_stalled:
                self._carry.append((loop.t, "fbclk", 0))
                self._fbclk = 0
            self._held = False
        loop._pump()

        if new["sync"] and not self._sync:
            self._restart = True
        self._sync = bool(new["sync"])
        self.controls = new

    def cycle(self, controls):
        """One REF0 period from this REF0 rise, with `controls` applied there."""
        loop = self.loop
        if self._restart and loop.divider_running:
            # IDX moves of the old pattern carried into this cycle never come
            stale = [event for event in self._carry if event[1] == "fbclk"]
            if stale:
                self._fbclk = 1 - stale[0][2]
            self._carry = [event for event in self._carry if event[1] != "fbclk"]
            loop.restart()
            self._held = False
            # FBCLK is high from the restart's REF0 rise
            if self._fbclk != 1:
                self._carry.append((loop.t, "fbclk", 1))
                self._fbclk = 1
        self._restart = False
        self._apply(controls)

        start = loop.t
        cycles = loop.cycles
        idx_now = loop._sample(start)[0] if loop.divider_running else 0
        aligned = loop.divider_running and loop.enabled and idx_now == 0
        loop.ref_log.clear()
        loop.bb_log.clear()
        loop.idx_log[:] = [entry for entry in loop.idx_log if entry[0] > start]
        loop.div_log[:] = self._divider_tail
        loop.cycle()
        stop = loop.t

        # Events
        events = self._carry
        offsets = loop.offsets()
        if self.reference_present and offsets[0] is not None:
            events.append((start, "ref0", 1))
            for k, name, level in ((3, "ref0", 0), (1, "high", 1), (2, "high", 0), (4, "low", 0), (5, "low", 1)):
                if offsets[k] is not None:
                    events.append((start + offsets[k] - offsets[0], name, level))
        for t, k, index, margin in loop.bb_log:
            if self.comparator_noise_v != 0:
                value = int(self.random.random() < loop.late_probability(k, margin))
            else:
                value = int(margin >= 0)
            events.append((t + BB_CLOCK_TO_Q_S, f"bb{index}", value))
        miscounted = self._fbclk_events(events, start, aligned)
        events.sort(key=lambda event: event[0])
        self._carry = [event for event in events if event[0] >= stop]
        events = [(t - start, name, level) for t, name, level in events if t < stop]

        # PFD errors of edges 0 to 5 of this cycle
        errors = [math.nan] * 6
        edges = [(start, 0)] + [(t, k) for t, k in loop.ref_log if k != 0]
        if not self.reference_present or offsets[0] is None:
            edges = []
        for t, k, error in pfd_errors(edges, loop.div_log, loop.period / 12):
            errors[k] = error
        self._divider_tail = loop.div_log[-3:]

        released = restarted = None
        if start <= loop.released_at < stop:
            released = loop.released_at - start
            restarted = loop.restarted_at - start
        return Observation(events=events, vctrl_v=loop.vctrl, pfd_errors_s=tuple(errors),
                           frequency_hz=(loop.cycles - cycles) / (stop - start), idx_at_ref0=idx_now,
                           released_at=released, restarted_at=restarted, miscounted=miscounted)

    def _fbclk_events(self, events, start, aligned):
        """FBCLK moves from the IDX log, with at most one completion added or dropped; the change made."""
        changed = 0
        for t, index in self.loop.idx_log:
            level = int(index == 0)

            # A dropped completion keeps FBCLK high until the next pulse would have risen
            if self._held:
                self._held = level == 0
                continue
            if level == self._fbclk:
                continue
            if aligned and not changed and self._miscount < 0 and level == 0:
                self._held = True
                self._miscount += 1
                changed = -1
                continue

            # An added completion is a pulse over the middle quarter of the low phase
            if aligned and not changed and self._miscount > 0 and level == 1 and self._fell_at is not None:
                low = t - self._fell_at
                if self._fell_at + 3 * low / 8 >= start:
                    events.append((self._fell_at + 3 * low / 8, "fbclk", 1))
                    events.append((self._fell_at + 5 * low / 8, "fbclk", 0))
                    self._miscount -= 1
                    changed = 1

            events.append((t, "fbclk", level))
            self._fbclk = level
            if not level:
                self._fell_at = t
        return changed


# ----------------------------------------------------------------------------
# Band search and preset tap
# ----------------------------------------------------------------------------

def search_ratio(parameters, mode, band, vctrl=None):
    """FBCLK rises that 256 REF0 cycles hold with vctrl held, 256 f_vco / (f_ref sum(pattern))."""
    vctrl = parameters.taps_v[1] if vctrl is None else vctrl
    frequency = Tuning(*parameters.bands[(mode, band)]).frequency(vctrl)
    return WINDOW_CYCLES * frequency / target_hz(parameters, mode)


def search_count(parameters, mode, band, vctrl=None):
    """FBCLK rises over 256 REF0 cycles with vctrl held, N = floor(256 f_vco / (f_ref sum(pattern)))."""
    return int(math.floor(search_ratio(parameters, mode, band, vctrl) + 1e-9))


def preset_tap(count, thresholds=TAP_THRESHOLDS):
    low, middle, high = thresholds
    if count < low:
        return 3
    if count < middle:
        return 2
    if count < high:
        return 1
    return 0


def nearest_band(counts):
    """Band whose count is nearest 256, the lower band on a tie."""
    return min(range(len(counts)), key=lambda b: (abs(counts[b] - SEARCH_TARGET), b))


def band_search(parameters, mode, thresholds=TAP_THRESHOLDS):
    """Band whose count is nearest 256 (the lower band on a tie), the preset tap for its count, and the count."""
    counts = [search_count(parameters, mode, band) for band in range(BANDS)]
    band = nearest_band(counts)
    return band, preset_tap(counts[band], thresholds), counts[band]


def search_outcomes(parameters, mode, thresholds=TAP_THRESHOLDS):
    """Every (band, tap) that band search can end on.

    A window of 256 REF0 cycles counts the floor or the ceiling of the band's search ratio, by where it
    starts in the FBCLK cycle, while band_search takes the floor.
    """
    ratios = [search_ratio(parameters, mode, band) for band in range(BANDS)]
    options = [sorted({math.floor(x + 1e-9), math.ceil(x - 1e-9)}) for x in ratios]
    found = set()
    for counts in itertools.product(*options):
        band = nearest_band(counts)
        found.add((band, preset_tap(counts[band], thresholds)))
    return found


def lock_voltage(parameters, mode, band):
    return Tuning(*parameters.bands[(mode, band)]).voltage(target_hz(parameters, mode))


def count_range(parameters, mode, band):
    """Counts for which band search keeps `band`, from its neighbours' frequency ratios at tap 1.

    The slowest and fastest bands have no neighbour on one side, and there the range ends at the band's own
    count or at 256, whichever is further out.
    """
    tuning = [Tuning(*parameters.bands[(mode, b)]) for b in range(BANDS)]
    v = parameters.taps_v[1]
    f = [t.frequency(v) for t in tuning]
    count = search_count(parameters, mode, band)
    if band < BANDS - 1:
        low = int(math.ceil(2 * SEARCH_TARGET / (1 + f[band + 1] / f[band])))
    else:
        low = min(count, SEARCH_TARGET)
    if band > 0:
        high = int(math.floor(2 * SEARCH_TARGET * (f[band] / f[band - 1]) / (1 + f[band] / f[band - 1])))
    else:
        high = max(count, SEARCH_TARGET)
    return low, high


def release_errors(parameters, mode, band):
    """Release error f(v_tap)/f_target - 1 of each tap for each count, {count: (e0, e1, e2, e3)}.

    A count N stands for a band running at N/256 of the target at tap 1, so e_i = (N/256) f(v_i)/f(v_1) - 1.
    """
    tuning = Tuning(*parameters.bands[(mode, band)])
    ratios = [tuning.frequency(v) / tuning.frequency(parameters.taps_v[1]) for v in parameters.taps_v]
    low, high = count_range(parameters, mode, band)
    return {n: tuple(n / SEARCH_TARGET * r - 1 for r in ratios) for n in range(low, high + 1)}


def worst_release_error(parameters, mode, thresholds=TAP_THRESHOLDS):
    """Largest |release error| that the thresholds leave over the counts of the band that band search picks."""
    band, _, _ = band_search(parameters, mode, thresholds)
    table = release_errors(parameters, mode, band)
    signed = [table[n][preset_tap(n, thresholds)] for n in table]
    return max(signed, key=abs)


def tap_thresholds(parameter_sets):
    """Thresholds that minimise the worst release error over every corner and mode given.

    Each count N takes the largest |e_i(N)| over the sets whose chosen band can produce it, w_i(N). The taps
    run 3, 2, 1, 0 with rising count, so the counts split into four runs and the best split minimises
    E = max_N w_tap(N)(N). Among the splits that reach E the one with the least sum of w_tap(N)(N) is kept,
    which puts each threshold where the errors of the neighbouring taps cross.
    """
    worst = {}
    for parameters in parameter_sets:
        for mode in PATTERNS:
            band, _, _ = band_search(parameters, mode)
            for n, errors in release_errors(parameters, mode, band).items():
                worst[n] = np.maximum(worst.get(n, 0.0), np.abs(errors))
    if not worst:
        raise ModelError("no parameter sets to place the tap thresholds from")
    counts = list(range(min(worst), max(worst) + 1))
    table = np.array([worst.get(n, np.zeros(4)) for n in counts])

    # Runs of taps 3, 2, 1, 0 in rising count, first by the worst error
    order = (3, 2, 1, 0)
    peak = table[0, list(order)].copy()
    for row in table[1:]:
        peak = np.maximum(np.minimum.accumulate(peak), row[list(order)])
    limit = peak.min()

    # Then by the sum of errors, inside that worst error
    allowed = np.where(table <= limit + 1e-12, table, np.inf)[:, list(order)]
    total = allowed[0].copy()
    back = []
    for row in allowed[1:]:
        best = np.minimum.accumulate(total)
        back.append([int(np.argmin(total[:k + 1])) for k in range(4)])
        total = best + row
    run = int(np.argmin(total))
    runs = [run]
    for step in reversed(back):
        run = step[run]
        runs.append(run)
    runs.reverse()

    thresholds = []
    for k in (1, 2, 3):
        first = [counts[n] for n, r in enumerate(runs) if r >= k]
        thresholds.append(first[0] if first else counts[-1] + 1)
    return tuple(thresholds), float(limit)


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

def locked_loop(parameters, mode, band, vctrl, trims=(TRIM_NOMINAL,) * 3, amplitude_vpp=0.8,
                offsets_v=(0.0, 0.0, 0.0)):
    """A loop started aligned at its lock voltage, with the PFD on."""
    return Loop(parameters, mode, band, vctrl, trims, amplitude_vpp, offsets_v)


def aligned(samples):
    """Refuse a loop whose IDX at the REF0 edge is not 0, since its pattern then sits off by whole edges."""
    for k, index, _ in samples:
        if k == 0 and index != 0:
            raise ModelError(f"IDX at REF0 is {index}, not 0: the divider pattern is {index} edges off")


def window_counts(loop, rng, cycles=WINDOW_CYCLES):
    """Late counts L_k of one window, the number of cycles in which bb_k = 1.

    Each sample reads 1 with probability Phi(margin / sigma_k) of the comparator noise. The noise is kept
    out of the loop, so once the margins repeat for 16 cycles the rest of the window is drawn from the
    binomial law without being run.
    """
    counts = [0] * 6
    history = []
    for n in range(cycles):
        loop.trim_logs()
        loop.bb_log.clear()
        loop.cycle()
        samples = [(k, index, margin) for _, k, index, margin in loop.bb_log]
        aligned(samples)
        for k, index, margin in samples:
            counts[index] += int(rng.random() < loop.late_probability(k, margin))
        history.append(samples)
        if len(history) >= 16:
            first = history[-16]
            steady = len(first) == len(samples) and all(
                a[:2] == b[:2] and abs(a[2] - b[2]) < 2e-14 for a, b in zip(first, samples))
            if steady:
                left = cycles - n - 1
                for k, index, margin in samples:
                    counts[index] += int(rng.binomial(left, loop.late_probability(k, margin)))
                return counts
    return counts


def calibration_step(codes, previous, imbalance, done, flags):
    """One window of the calibration rule for every comparator, in place.

    previous[c] is (code, D) of the last window. D > 0 steps down, D < 0 steps up, D == 0 finishes. A
    change of sign finishes on the code of smaller |D| (the earlier on a tie). A step past 0..127 stays at
    the limit, finishes and sets the flag.
    """
    for c in range(3):
        if done[c]:
            continue
        d = imbalance[c]
        if d == 0:
            done[c] = True
            continue
        if previous[c] is not None and previous[c][1] * d < 0:
            earlier_code, earlier_d = previous[c]
            codes[c] = earlier_code if abs(earlier_d) <= abs(d) else codes[c]
            done[c] = True
            continue
        previous[c] = (codes[c], d)
        step = -1 if d > 0 else 1
        if not 0 <= codes[c] + step <= TRIM_MAX:
            done[c] = True
            flags[c] = True
            continue
        codes[c] += step


def calibration_pass_end(codes, start, previous, done):
    """Close a pass once every comparator has finished: True where every code ended where the pass began.

    Otherwise a new pass starts from the finished codes, with no window history. Flags are left as they are.
    """
    if list(codes) == list(start):
        return True
    start[:] = codes
    previous[:] = [None] * 3
    done[:] = [False] * 3
    return False


def calibrate_loop(loop, windows=300, seed=1, passes=None):
    """Passes of calibration_step until one leaves every code where it began, or PASS_LIMIT passes have
    ended; (trims, flags)."""
    rng = np.random.default_rng(seed)
    codes = list(loop.trims)
    start = list(codes)
    previous = [None] * 3
    done = [False] * 3
    flags = [False] * 3
    ended = 0
    for _ in range(windows):
        counts = window_counts(loop, rng)
        imbalance = [counts[RISING_EDGE[c]] - counts[FALLING_EDGE[c]] for c in range(3)]
        calibration_step(codes, previous, imbalance, done, flags)
        loop.set_trims(codes)
        if all(done):
            ended += 1
            if passes is not None:
                passes.append(tuple(codes))
            if ended >= PASS_LIMIT or calibration_pass_end(codes, start, previous, done):
                ends = [flag or code in (0, TRIM_MAX) for flag, code in zip(flags, codes)]
                return tuple(codes), tuple(ends)
    raise ModelError(f"calibration did not finish in {windows} windows")


def calibrate(parameters, mode, amplitude_vpp, offsets_v, band, vctrl, trims=(TRIM_NOMINAL,) * 3, settle=32):
    """Trims (zero, high, low) and trim-limit flags after repeated passes of the calibration rule.

    Each pass runs the rule from the codes the last one finished on, and the first pass from `trims`.
    Calibration ends after a pass that leaves every code where it began, or after PASS_LIMIT passes. A flag once set stays set, and
    a calibration that ends on code 0 or TRIM_MAX raises it too, as the logic does.
    """
    loop = locked_loop(parameters, mode, band, vctrl, trims, amplitude_vpp, offsets_v)
    loop.cycles_for(settle)
    return calibrate_loop(loop)


# ----------------------------------------------------------------------------
# Small-signal loop at the REFM instants
# ----------------------------------------------------------------------------

class Linear:
    """The event model linearised at a lock point, with its six impulses a period at the edge instants.

    State x = (vbar, u, y), y the output advance in seconds. Between edges vbar' = 0, u' = -u/tau and
    y' = (K_vco/f_out)(vbar + u C1/(C1 + C2)). At edge k the pump adds charge -I_cp (r_k + y), where r_k is
    the reference lateness and I_cp the detector gain near lock, so x+ = M x- + g r_k with M = 1 - I_cp b c and g = -I_cp b, b = (1/(C1 + C2), 1/C2, 0).
    """

    def __init__(self, parameters, mode, band, vctrl, icp=ICP_CODE_NOMINAL):
        p = parameters
        self.period = 1 / p.reference_hz
        self.tau = p.r1_ohm * p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
        self.share = p.c1_f / (p.c1_f + p.c2_f)
        self.total_f = p.c1_f + p.c2_f
        tuning = Tuning(*p.bands[(mode, band)])
        self.kvco_hz = tuning.gain(vctrl)
        self.f_out = target_hz(p, mode)
        self.kappa = self.kvco_hz / self.f_out
        self.current = detector_gain(p, vctrl, icp)
        self.times = [degrees / 360 * self.period for degrees in EDGE_DEGREES]
        self.b = np.array([1 / self.total_f, 1 / p.c2_f, 0.0])
        self.c = np.array([0.0, 0.0, 1.0])
        self.m = np.eye(3) - self.current * np.outer(self.b, self.c)
        self.g = -self.current * self.b
        self.a = np.array([[0, 0, 0], [0, -1 / self.tau, 0], [self.kappa, self.kappa * self.share, 0]])
        self.inputs = {"pump": self.b.copy(), "r1": np.array([0.0, 1 / self.tau, 0.0])}
        self.p = self._period_matrix()

    def phi(self, s):
        decay = math.exp(-s / self.tau)
        return np.array([[1, 0, 0], [0, decay, 0],
                         [self.kappa * s, self.kappa * self.share * self.tau * (1 - decay), 1]])

    def _period_matrix(self):
        x = np.eye(3)
        last = 0.0
        for t in self.times:
            x = self.m @ (self.phi(t - last) @ x)
            last = t
        return self.phi(self.period - last) @ x

    def response(self, omega, drive, particular=0.0):
        """Component at omega of y over the steady state with edge inputs drive(t_k) and y_p = particular e^(jwt)."""
        x = np.zeros(3, dtype=complex)
        last = 0.0
        for t in self.times:
            x = self.m @ (self.phi(t - last) @ x) + self.g * drive(t)
            last = t
        b = self.phi(self.period - last) @ x
        x0 = np.linalg.solve(np.exp(1j * omega * self.period) * np.eye(3) - self.p, b)

        # Output over one period, integrated exactly piece by piece
        a = 1j * omega
        b = 1 / self.tau + 1j * omega
        starts = [0.0] + self.times
        ends = self.times + [self.period]
        total = 0.0
        x = x0
        for n, (t0, t1) in enumerate(zip(starts, ends)):
            if n:
                x = self.m @ (self.phi(t0 - starts[n - 1]) @ x) + self.g * drive(t0)
            vbar, u, y0 = x
            length = t1 - t0
            whole = (1 - np.exp(-a * length)) / a
            ramp = (1 - np.exp(-a * length) * (1 + a * length)) / a ** 2
            decay = (1 - np.exp(-b * length)) / b
            k = self.kappa
            total += np.exp(-a * t0) * ((y0 + k * self.share * u * self.tau) * whole + k * vbar * ramp
                                        - k * self.share * u * self.tau * decay)
        return total / self.period + particular


def transfer(parameters, mode, band, vctrl, frequencies_hz, icp=ICP_CODE_NOMINAL):
    """Closed-loop transfer to output phase (rad at f_out) at each frequency.

    'reference': from reference time (rad/s). 'vco': from free-running VCO phase (rad/rad).
    'pump': from noise current into the filter node (rad/A). 'r1': from noise voltage in series with R1
    (rad/V). Each is the baseband component of the periodically sampled loop, found from its periodic
    steady state, so the sampling of the six edges is included and the aliased sidebands are not.
    """
    linear = Linear(parameters, mode, band, vctrl, icp)
    radians = 2 * math.pi * linear.f_out
    found = {name: [] for name in ("reference", "vco", "pump", "r1")}
    for f in np.atleast_1d(frequencies_hz):
        omega = 2 * math.pi * f
        wave = lambda t: np.exp(1j * omega * t)
        reference = -linear.response(omega, wave)
        found["reference"].append(radians * reference)
        found["vco"].append(1 - reference)
        for name in ("pump", "r1"):
            xp = np.linalg.solve(1j * omega * np.eye(3) - linear.a, linear.inputs[name])
            yp = xp[2]
            found[name].append(-radians * linear.response(omega, lambda t: yp * np.exp(1j * omega * t), yp))
    return {name: np.array(values) for name, values in found.items()}


def bandwidth(parameters, mode, band, vctrl, icp=ICP_CODE_NOMINAL):
    """-3 dB frequency of |H_reference| above its peak, and the peaking 20 log10 max |H_reference|."""
    frequencies = np.geomspace(0.1e6, 60e6, 241)
    gain = np.abs(1 - transfer(parameters, mode, band, vctrl, frequencies, icp)["vco"])
    peak = int(np.argmax(gain))
    below = np.nonzero(gain[peak:] < 1 / math.sqrt(2))[0]
    if not len(below):
        raise ModelError("closed-loop gain does not fall 3 dB below 60 MHz")
    n = peak + below[0]
    x = np.log([frequencies[n - 1], frequencies[n]])
    y = 20 * np.log10(gain[n - 1:n + 1])
    f3 = math.exp(x[0] + (-3.0103 - y[0]) * (x[1] - x[0]) / (y[1] - y[0]))
    return f3, max(0.0, 20 * math.log10(gain[peak]))


# ----------------------------------------------------------------------------
# Spurs
# ----------------------------------------------------------------------------

def probe_cycle(loop, points):
    """Output lateness at `points` instants over one reference cycle, x(t) = t - t_0 - cycles/f_out."""
    offsets = loop.offsets()
    start = loop.t
    f_out = target_hz(loop.parameters, loop.mode)
    base = loop.cycle_count * loop.period
    edges = [(base + offsets[k], k) for k in range(1, 6) if offsets[k] is not None]
    following = base + loop.period + offsets[0]
    edges.append((following, 0))
    times = start + np.arange(points + 1) * (following - start) / points
    first = loop.cycles
    lateness = []
    for t in times:
        pending = [edge for edge in edges if edge[0] <= t]
        edges = edges[len(pending):]
        loop.run(t, pending)
        lateness.append((t - start) - (loop.cycles - first) / f_out)
    loop.cycle_count += 1
    return times - start, np.array(lateness)


def spur_levels(lateness, f_out, harmonics=SPUR_HARMONICS):
    """Sideband of each harmonic k of a periodic output lateness x sampled at M + 1 points over one period.

    The drift x_M - x_0 is removed, the phase amplitude is theta_k = 2 pi f_out |X_k| with X_k the k-th
    Fourier amplitude, and each sideband is 20 log10(theta_k / 2) dBc.
    """
    lateness = np.asarray(lateness, dtype=float)
    if lateness.ndim != 1 or lateness.size < 2 * harmonics + 2 or not np.all(np.isfinite(lateness)):
        raise ModelError("spur levels need a finite period of at least 2 harmonics + 2 points")
    points = lateness.size - 1
    ramp = np.arange(points) / points * (lateness[-1] - lateness[0])
    x = lateness[:-1] - ramp
    amplitude = 2 * np.abs(np.fft.rfft(x)[1:harmonics + 1]) / points
    theta = 2 * math.pi * f_out * amplitude
    with np.errstate(divide="ignore"):
        return 20 * np.log10(theta / 2)


def loop_spur(loop, settle=64, points=480):
    loop.cycles_for(settle)
    loop.ref_log.clear()
    loop.bb_log.clear()
    loop.div_log.clear()
    _, lateness = probe_cycle(loop, points)
    return float(np.max(spur_levels(lateness, target_hz(loop.parameters, loop.mode))))


def spur_dbc(parameters, mode, amplitude_vpp, offsets_v, detail=None):
    """Largest spur at k x 20 MHz (k = 1 to 24) after band search and calibration from code 64."""
    band, _, _ = band_search(parameters, mode)
    vctrl = lock_voltage(parameters, mode, band)
    loop = locked_loop(parameters, mode, band, vctrl, amplitude_vpp=amplitude_vpp, offsets_v=offsets_v)
    loop.cycles_for(32)
    trims, flags = calibrate_loop(loop)
    level = loop_spur(loop)
    if detail is not None:
        detail.update(band=band, vctrl=vctrl, trims=trims, flags=flags)
    return level


# ----------------------------------------------------------------------------
# Lock time and step response
# ----------------------------------------------------------------------------

def released_loop(parameters, mode, release_error, restart_phase, trims=None, amplitude_vpp=0.8,
                  offsets_v=(0.0, 0.0, 0.0)):
    """A loop just restarted and armed, as the sequencer leaves it at release.

    The band comes from band search, the trims from calibration at 0.8 Vpp, and the preset tap sits where
    the band runs release_error off the target. The control voltage starts PRESET_CYCLES of charging short
    of that tap, from tap 1 where band search held it. The pattern restarts at a REF0 rise captured
    restart_phase of a VCO cycle later, and the PFD is released at the restart's release instant. The
    reference runs at amplitude_vpp with comparator offsets offsets_v; calibration, where it runs, stays
    at 0.8 Vpp without offsets.
    """
    band, _, _ = band_search(parameters, mode)
    if trims is None:
        trims, _ = calibrate(parameters, mode, 0.8, (0.0, 0.0, 0.0), band, lock_voltage(parameters, mode, band))
    tuning = Tuning(*parameters.bands[(mode, band)])
    tap_v = tuning.voltage(target_hz(parameters, mode) * (1 + release_error))
    short = math.exp(-PRESET_CYCLES / (parameters.reference_hz * PRESET_TAU_S))
    start_v = tap_v + (parameters.taps_v[1] - tap_v) * short
    loop = Loop(parameters, mode, band, start_v, trims, amplitude_vpp, offsets_v)
    loop.disable()
    loop.restart(restart_phase)
    loop.arm()
    return loop


def settle_time(loop, span=10e-6, static=False):
    """Time from release until every PFD error stays within 100 ps (inf if not within span).

    A loop whose IDX at a REF0 edge of the last SETTLED_CYCLES is not 0 is refused. Earlier edges are
    not judged, because an acquisition 3% off frequency leaves DIV up to 2 ns off REF0 in the first
    cycles, and IDX then reads its neighbour there.

    With static, each error is taken against its edge's mean error over the last SETTLED_CYCLES, so
    that the static errors of uncalibrated edges count as locked.
    """
    cycles = int(math.ceil(span / loop.period))
    found = []
    pending = []
    for n in range(cycles):
        loop.bb_log.clear()
        loop.cycle()
        if n >= cycles - SETTLED_CYCLES:
            aligned([(k, index, margin) for _, k, index, margin in loop.bb_log])
        found += settled_errors(loop, pending)
    release = loop.released_at
    if release == NEVER:
        raise ModelError("the PFD was never released")
    errors = [(t, k, e) for t, k, e in found if t > release]
    if static:
        tail = [(k, e) for t, k, e in found if t > loop.t - SETTLED_CYCLES * loop.period]
        settled = {k: float(np.mean([e for edge, e in tail if edge == k])) for k, _ in tail}
        errors = [(t, k, e - settled.get(k, math.nan)) for t, k, e in errors]
    late = [t for t, _, e in errors if not abs(e) <= LOCK_LIMIT_S]
    if not late:
        return 0.0
    if late[-1] > loop.t - SETTLED_CYCLES * loop.period:
        return math.inf
    return late[-1] - release


def lock_time(parameters, mode, release_error, restart_phase, trims=None, span=10e-6):
    """Time from release until every PFD error stays within 100 ps, from a restart (released_loop)."""
    return settle_time(released_loop(parameters, mode, release_error, restart_phase, trims), span)


def step_response(parameters, mode, band, vctrl, trims, step_s, duration_s, settle=100, at_edge=None, origin_s=None):
    """PFD errors after a reference phase step of step_s (+ = reference later), made at a sine peak.

    With at_edge the step starts at that edge of the cycle instead, and times count from origin_s after the
    cycle's source zero crossing, as a bench that shifts its source between two edges counts them.
    """
    loop = locked_loop(parameters, mode, band, vctrl, trims)
    loop.cycles_for(settle)
    loop.ref_log.clear()
    loop.div_log.clear()
    cycle_start = loop.cycle_count * loop.period
    step_at = cycle_start + loop.period / 4
    shift_from = step_at
    if at_edge is not None:
        offsets = loop.offsets()
        shift_from = cycle_start + (offsets[at_edge - 1] + offsets[at_edge]) / 2
        step_at = cycle_start + origin_s
    loop.shift_s = step_s
    loop.shift_from = shift_from
    found = []
    pending = []
    for _ in range(int(math.ceil(duration_s / loop.period)) + 2):
        loop.cycle()
        found += settled_errors(loop, pending)
    times = np.array([t - step_at for t, _, _ in found])
    errors = np.array([e for _, _, e in found])
    keep = (times >= -loop.period) & (times <= duration_s)
    return times[keep], errors[keep]


# ----------------------------------------------------------------------------
# First lock from the reset codes
# ----------------------------------------------------------------------------

def first_lock_offsets(parameters):
    """Comparator offsets of a first lock, FIRST_LOCK_SIGMAS on the +A/2 comparator and none on the others."""
    # The offset is negative. It lowers the level at which the +A/2 comparator decides on the rising
    # sine, so REFM edge 1 comes earlier and closer to the PFD release.
    return (0.0, -FIRST_LOCK_SIGMAS * _finite("comparator_sigma_v", parameters.comparator_sigma_v, True), 0.0)


def pairing_slipped(pairs, gap_s):
    """True where a PFD pair (up_at, REFM edge, dn_at, DIV edge) joins two different edges of the
    pattern, or where its two rises lie gap_s or more apart."""
    return any(up_edge != dn_edge or not abs(dn_at - up_at) < gap_s for up_at, up_edge, dn_at, dn_edge in pairs)


def first_lock(parameters, mode, release_errors, span=10e-6, detail=None):
    """(slips, lock time) of a first lock after power-up, over each release error and every restart
    phase of the measured sweep.

    Each run is the released loop with the trims at their reset code, the reference at FIRST_LOCK_VPP
    and the offsets of first_lock_offsets(). A run slips where a PFD pair after the release joins two
    different edges, as DIV edge 1 with REFM edge 2 where the release comes after REFM edge 1, or lies
    the pattern's short gap or more apart. The count is of runs that slip, and a slipped run has no
    lock time (inf), because the chip spends a restart on it. The reset codes leave every REFM edge
    off its phase, so the others lock against each edge's settled error (settle_time with static), and
    the longest of them is returned. Each run adds (release_error, fraction, slipped, time) to detail.
    """
    if mode not in PATTERNS:
        raise ModelError(f"no mode {mode!r}")
    if parameters.restart_sweep is None:
        raise ModelError("a first lock needs the measured restart sweep")
    if isinstance(release_errors, (str, bytes)) or not hasattr(release_errors, "__len__") or not len(release_errors):
        raise ModelError("a first lock needs one or more release errors")
    errors = [_finite(f"release_errors[{n}]", error) for n, error in enumerate(release_errors)]
    offsets = first_lock_offsets(parameters)
    pattern = PATTERNS[mode]
    gap = min(pattern) / sum(pattern) / parameters.reference_hz

    slips = 0
    slowest = 0.0
    for release_error in errors:
        for fraction, _, _ in parameters.restart_sweep[mode]:
            loop = released_loop(parameters, mode, release_error, float(fraction), (TRIM_NOMINAL,) * 3,
                                 FIRST_LOCK_VPP, offsets)
            loop.pair_log = []

            # A slipped pattern stays off by whole edges, which settle_time refuses at its end
            try:
                taken = settle_time(loop, span, static=True)
            except ModelError:
                if not pairing_slipped(loop.pair_log, gap):
                    raise
                taken = math.inf
            if not loop.pair_log:
                raise ModelError(f"no PFD pair after the release at restart fraction {fraction}")
            slipped = pairing_slipped(loop.pair_log, gap)
            if slipped:
                slips += 1
                taken = math.inf
            slowest = max(slowest, taken)
            if detail is not None:
                detail.append((release_error, float(fraction), slipped, taken))
    return slips, slowest
