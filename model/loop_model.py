import bisect
import math

import numpy as np

from params import ParameterError, load_parameters

__all__ = ["Loop", "load_parameters", "ParameterError", "Curve", "Filter", "rising_root"]


def rising_root(value, target, low, high, rounds=100):
    """Bisection for the x in (low, high) at which a rising value reaches target."""
    for _ in range(rounds):
        middle = 0.5 * (low + high)
        if value(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


class Curve:
    """Monotone cubic Hermite interpolation of one tuning row, with its slope.

    Beyond the grid the row is continued along its end slope."""

    def __init__(self, x, y):
        self.x = np.asarray(x, dtype=float)
        self.y = np.asarray(y, dtype=float)
        self.grid = self.x.tolist()
        secant = np.diff(self.y) / np.diff(self.x)
        slope = np.empty_like(self.y)
        slope[0], slope[-1] = secant[0], secant[-1]
        slope[1:-1] = np.where(secant[:-1] * secant[1:] > 0,
                               2 / (1 / np.where(secant[:-1] == 0, 1, secant[:-1])
                                    + 1 / np.where(secant[1:] == 0, 1, secant[1:])), 0.0)
        self.slope = slope

    def _segment(self, v):
        index = min(max(bisect.bisect_left(self.grid, v) - 1, 0), len(self.grid) - 2)
        width = self.grid[index + 1] - self.grid[index]
        return index, width, (v - self.grid[index]) / width

    def value(self, v):
        if v <= self.x[0]:
            return self.y[0] + self.slope[0] * (v - self.x[0])
        if v >= self.x[-1]:
            return self.y[-1] + self.slope[-1] * (v - self.x[-1])
        i, h, u = self._segment(v)
        return ((2 * u ** 3 - 3 * u ** 2 + 1) * self.y[i] + (u ** 3 - 2 * u ** 2 + u) * h * self.slope[i]
                + (-2 * u ** 3 + 3 * u ** 2) * self.y[i + 1] + (u ** 3 - u ** 2) * h * self.slope[i + 1])

    def derivative(self, v):
        if v <= self.x[0]:
            return self.slope[0]
        if v >= self.x[-1]:
            return self.slope[-1]
        i, h, u = self._segment(v)
        return ((6 * u ** 2 - 6 * u) * self.y[i] / h + (3 * u ** 2 - 4 * u + 1) * self.slope[i]
                + (-6 * u ** 2 + 6 * u) * self.y[i + 1] / h + (3 * u ** 2 - 2 * u) * self.slope[i + 1])

    def solve(self, target):
        """Control voltage at which a rising row reaches target."""
        low, high = self.x[0] - 1.0, self.x[-1] + 1.0
        if not self.value(low) <= target <= self.value(high):
            raise ValueError(f"{target:.6g} is outside the row")
        return rising_root(self.value, target, low, high)


class Filter:
    """Second-order loop filter: C2 from vctrl to ground, R and C1 in series beside it.

    The state is the mean voltage vm = Q / (C1 + C2) and the voltage across R,
    x = vctrl - vzero. A constant current I into vctrl moves them as

        vm(t) = vm(0) + I t / (C1 + C2)
        x(t) = x_end + (x(0) - x_end) exp(-t / tau),  x_end = I R C1 / (C1 + C2),  tau = R C1 C2 / (C1 + C2)

    and vctrl = vm + x C1 / (C1 + C2), vzero = vm - x C2 / (C1 + C2)."""

    def __init__(self, r_ohm, c1_f, c2_f, vctrl=0.0):
        self.r = r_ohm
        self.c1 = c1_f
        self.c2 = c2_f
        self.total = c1_f + c2_f
        self.tau = r_ohm * c1_f * c2_f / self.total
        self.set(vctrl, vctrl)

    def set(self, vctrl, vzero):
        self.mean = (self.c1 * vzero + self.c2 * vctrl) / self.total
        self.across = vctrl - vzero

    @property
    def vctrl(self):
        return self.mean + self.across * self.c1 / self.total

    @property
    def vzero(self):
        return self.mean - self.across * self.c2 / self.total

    @property
    def charge(self):
        return self.mean * self.total

    def _terms(self, current, duration):
        end = current * self.r * self.c1 / self.total
        decay = math.exp(-duration / self.tau)
        return end, decay

    def vctrl_after(self, current, duration):
        end, decay = self._terms(current, duration)
        across = end + (self.across - end) * decay
        return self.mean + current * duration / self.total + across * self.c1 / self.total

    def vctrl_integral(self, current, duration):
        """Integral of vctrl over the next duration seconds."""
        end, decay = self._terms(current, duration)
        mean = self.mean * duration + current * duration ** 2 / (2 * self.total)
        across = end * duration + (self.across - end) * self.tau * (1 - decay)
        return mean + across * self.c1 / self.total

    def advance(self, current, duration):
        end, decay = self._terms(current, duration)
        self.mean += current * duration / self.total
        self.across = end + (self.across - end) * decay

    def inject(self, charge):
        """Charge delivered to vctrl in a time short against tau."""
        self.mean += charge / self.total
        self.across += charge / self.c2


class Preset:
    """The preset gates pull vctrl and vzero to the middle tap with one time constant."""

    def __init__(self, level, tau):
        self.level = level
        self.tau = tau

    def after(self, start, duration):
        return self.level + (start - self.level) * math.exp(-duration / self.tau)

    def integral(self, start, duration):
        return self.level * duration + (start - self.level) * self.tau * (1 - math.exp(-duration / self.tau))


SERVO_STEP = 0.5e-9


class Loop:
    """Edge-by-edge model of the loop.

    The model steps from event to event: reference edges, feedback edges at the
    detector, the detector's reset and the divider chain's count. Between events
    the pump current is constant, the filter follows its closed form, and the VCO
    is linearised about the control voltage at the start of the interval:

        f(t) = f(band, v0) + K(band, v0) (vctrl(t) - v0)

    so its phase is f(band, v0) t + K (integral of vctrl - v0 t). The divide-by-3
    follows the VCO inside its lock range and beats outside it (Adler), and the
    TSPC dividers count ten of its cycles and add their delay."""

    def __init__(self, parameters, f_ref_hz=200e6):
        self.parameters = load_parameters(parameters)
        p = self.parameters
        self.vco = [Curve(p["vco"]["vtune_v"], row) for row in p["vco"]["f_hz"]]
        self.ratio_error = [Curve(p["ilfd"]["vtune_v"], row) for row in p["ilfd"]["ratio_error_pct"]]
        self.lock_below = p["ilfd"]["lock_below_pct"] / 100
        self.lock_above = p["ilfd"]["lock_above_pct"] / 100
        pump = p["pump"]
        self.pump_grid = np.array(pump["vctrl_v"])
        self.pump_up = np.array(pump["up_a"])
        self.pump_down = np.array(pump["down_a"])
        self.pump_offset = np.array(pump["offset_c"])
        self.code_scale = pump["code_scale"]
        self.servo = pump.get("servo")
        if self.servo is not None:
            # the detector run's gains already hold the charge that rep shares in the first
            # comparisons of a train, so the servo works on the pump's own currents
            self.pump_up = self.pump_up * self.servo["up_scale"]
            self.pump_down = self.pump_down * self.servo["down_scale"]
        self.rep = None
        self.imbalance = 0.0
        self.filter = Filter(p["filter"]["r_ohm"], p["filter"]["c1_f"], p["filter"]["c2_f"], p["preset_v"])
        self.preset_pull = Preset(p["preset_v"], p["filter"]["preset_tau_s"])
        self.on_time = p["pfd"]["on_time_s"]
        self.delay = p["dividers"]["delay_s"]
        self.count = p["dividers"]["ratio"]
        self.window = p["window_v"]

        self.f_ref_hz = float(f_ref_hz)
        self.band = 8
        self.icp = pump["code"]
        self.preset = True
        self.enabled = False
        self.reference_running = True
        self.oscillator_running = True
        self.divider_ratio = p["ilfd"]["ratio"]
        self.reference_offset = None
        self.drift = 0.0

        self.time = 0.0
        self.held = True
        self._release_at = None
        self.up = False
        self.down = False
        self.reset_at = None
        self.count_phase = 0.0
        self.pending = []
        self._nominal = None
        self._next_reference = None
        self.ilfd_locked = True

    # observed nodes

    @property
    def vtune(self):
        return self.filter.vctrl

    @property
    def vlow(self):
        return self.vtune < self.window[0]

    @property
    def vhigh(self):
        return self.vtune > self.window[1]

    # block equations

    # drift is a share of the whole tuning table, standing for the tank's temperature drift

    def frequency(self, band=None, vtune=None):
        band = self.band if band is None else band
        return (1 + self.drift) * self.vco[band].value(self.vtune if vtune is None else vtune)

    def gain(self, band=None, vtune=None):
        band = self.band if band is None else band
        return (1 + self.drift) * self.vco[band].derivative(self.vtune if vtune is None else vtune)

    def pump_currents(self, vctrl=None, icp=None):
        vctrl = self.vtune if vctrl is None else vctrl
        scale = self.code_scale[self.icp if icp is None else icp]
        return (scale * float(np.interp(vctrl, self.pump_grid, self.pump_up)),
                scale * float(np.interp(vctrl, self.pump_grid, self.pump_down)))

    def divider_rate(self, band, vtune):
        """Divider cycles per VCO cycle, and whether the divide-by-3 holds lock.

        ratio_error e = 3 f_free / f_vco - 1. Lock holds while the injection lies
        between lock_below under and lock_above over three times the free-running
        frequency. Outside, the divider runs at f_vco / 3 plus the Adler beat."""
        if self.divider_ratio != self.parameters["ilfd"]["ratio"]:
            return 1 / self.divider_ratio, False
        ratio = self.divider_ratio
        error = self.ratio_error[band].value(vtune) / 100
        detuning = 1 / (1 + error) - 1
        if -self.lock_below <= detuning <= self.lock_above:
            return 1 / ratio, True
        edge = self.lock_below if detuning < 0 else self.lock_above
        half_range = edge * (1 + error)
        beat = math.copysign(math.sqrt(error ** 2 - half_range ** 2), error)
        return (1 + beat) / ratio, False

    # events

    def _running(self):
        return self.enabled and self.oscillator_running

    def _detector_active(self):
        return not self.held

    def _update_hold(self):
        """preset holds the detector at once, and its release takes effect on the
        next falling reference edge, half a period before the next rising one."""
        if self.preset:
            self.held = True
            self._release_at = None
        elif self.held and self._release_at is None and self._next_reference is not None:
            half = 0.5 / self.f_ref_hz
            falling = self._next_reference - half
            self._release_at = falling if falling > self.time else self._next_reference + half

    def _schedule_reference(self):
        if not self.reference_running:
            self._nominal = None
            self._next_reference = None
            return
        if self._nominal is None:
            self._nominal = self.time + 1 / self.f_ref_hz
            self._next_reference = self._reference_time()

    def _reference_time(self):
        if self.reference_offset is None:
            return self._nominal
        return self._nominal + self.reference_offset(self._nominal)

    def modulate_reference(self, offset):
        """offset(nominal_time) is added to every reference edge from the next one on."""
        self.reference_offset = offset
        if self._nominal is not None:
            self._next_reference = self._reference_time()

    @property
    def next_reference_nominal(self):
        return self._nominal

    def _shift_reference(self, shift):
        self._nominal += shift
        self._next_reference = self._reference_time()
        if self._next_reference <= self.time:
            raise ValueError("the reference edge would move into the past")

    def _current(self, vctrl):
        """Pump current into vctrl. While both switches are on the replica servo holds
        the two currents equal, and what a comparison leaves beyond that is offset_c."""
        if not self.enabled:
            return 0.0
        if self.up and self.down:
            return self.imbalance
        if self.up == self.down:
            return 0.0
        up, down = self.pump_currents(vctrl)
        return up + self.imbalance if self.up else -down

    # replica servo

    def _servo_rest(self):
        """While the detector is held the servo has settled with rep at vctrl."""
        self.rep = self.filter.vctrl
        self.imbalance = 0.0

    def _servo_move(self, vctrl, duration):
        """rep collects whichever pump current is steered away from vctrl, and the servo
        trims the source current by its gain times rep - vctrl."""
        if self.servo is None or not self.enabled:
            return
        if self.rep is None or self.held:
            self._servo_rest()
            return
        up, down = self.pump_currents(vctrl)
        pieces = max(1, int(math.ceil(duration / SERVO_STEP)))
        step = duration / pieces
        rep_f, gain = self.servo["rep_f"], self.servo["gain_a_per_v_s"]

        def slopes(rep, imbalance):
            if self.up and self.down:
                into_rep = 0.0
            elif self.up:
                into_rep = -down
            elif self.down:
                into_rep = up + imbalance
            else:
                into_rep = imbalance
            return into_rep / rep_f, -gain * (rep - vctrl)

        for _ in range(pieces):
            first = slopes(self.rep, self.imbalance)
            second = slopes(self.rep + step * first[0], self.imbalance + step * first[1])
            self.rep += 0.5 * step * (first[0] + second[0])
            self.imbalance += 0.5 * step * (first[1] + second[1])

    def _switch_on(self):
        """A switch node that sat at rep joins vctrl and shares its charge."""
        if self.servo is not None and self.rep is not None and self.enabled:
            self.filter.inject(0.5 * self.servo["share_f"] * (self.rep - self.filter.vctrl))

    def _switch_off(self):
        if self.servo is not None and self.rep is not None and self.enabled:
            self.rep -= self.servo["share_f"] * (self.rep - self.filter.vctrl) / self.servo["rep_f"]

    def _vco_phase(self, v0, f0, k, current, duration):
        if self.preset:
            integral = self.preset_pull.integral(v0, duration)
        else:
            integral = self.filter.vctrl_integral(current, duration)
        return max(f0 * duration + k * (integral - v0 * duration), 0.0)

    def _crossing(self, v0, f0, k, current, target, limit):
        """Time in (0, limit] at which the VCO has run target cycles."""
        low, high = 0.0, limit
        guess = min(target / f0, limit)
        for _ in range(60):
            phase = self._vco_phase(v0, f0, k, current, guess)
            if phase < target:
                low = guess
            else:
                high = guess
            if self.preset:
                vnow = self.preset_pull.after(v0, guess)
            else:
                vnow = self.filter.vctrl_after(current, guess)
            rate = f0 + k * (vnow - v0)
            step = guess + (target - phase) / rate if rate > 0 else None
            if step is None or not low < step < high:
                step = 0.5 * (low + high)
            if abs(step - guess) < 1e-18 or high - low < 1e-18:
                return step
            guess = step
        return guess

    def _move(self, current, duration, stop=None):
        if duration <= 0:
            return
        if self.servo is not None:
            self._servo_move(self.filter.vctrl_after(current, duration / 2), duration)
        if self.preset:
            vctrl = self.preset_pull.after(self.filter.vctrl, duration)
            vzero = self.preset_pull.after(self.filter.vzero, duration)
            self.filter.set(vctrl, vzero)
        else:
            self.filter.advance(current, duration)
        self.time = self.time + duration if stop is None else stop

    def _compare(self, edge):
        if self.reset_at is not None:
            return
        if edge == "ref":
            if not self.up:
                self._switch_on()
            self.up = True
        else:
            if not self.down:
                self._switch_on()
            self.down = True
        if self.up and self.down:
            self.reset_at = self.time + self.on_time

    def _reset(self):
        offset = float(np.interp(self.vtune, self.pump_grid, self.pump_offset))
        self.filter.inject(offset * self.code_scale[self.icp])
        self._switch_off()
        self.up = self.down = False
        self.reset_at = None

    def advance(self, until_s):
        """Runs the model to until_s and returns the rising edges at the detector
        inputs in (time, until_s] as (time_s, "ref" | "fb"), in time order."""
        if until_s < self.time:
            raise ValueError("the model cannot run backwards")
        edges = []
        self._schedule_reference()
        self._update_hold()
        if self.held:
            self.up = self.down = False
            self.reset_at = None
        if not self._running():
            self.pending = []

        while True:
            v0 = self.vtune
            current = self._current(v0)
            candidates = [until_s]
            if self._next_reference is not None:
                candidates.append(self._next_reference)
            if self.reset_at is not None:
                candidates.append(self.reset_at)
            if self.pending:
                candidates.append(self.pending[0])
            if self._release_at is not None:
                candidates.append(self._release_at)
            stop = min(candidates)
            duration = stop - self.time

            crossed = False
            end = stop
            if self._running() and duration > 0:
                f0 = self.frequency(self.band, v0)
                k = self.gain(self.band, v0)
                rate, self.ilfd_locked = self.divider_rate(self.band, v0)
                scale = rate / self.count
                cycles = self._vco_phase(v0, f0, k, current, duration) * scale
                if self.count_phase + cycles >= 1.0:
                    duration = self._crossing(v0, f0, k, current, (1.0 - self.count_phase) / scale, duration)
                    end = None
                    crossed = True
                else:
                    self.count_phase += cycles
            self._move(current, duration, end)
            if crossed:
                self.count_phase = 0.0
                self.pending.append(self.time + self.delay)
                continue

            if self.reset_at is not None and self.time >= self.reset_at:
                self._reset()
                continue
            if self._release_at is not None and self.time >= self._release_at:
                self.held = False
                self._release_at = None
                continue
            if self._next_reference is not None and self.time >= self._next_reference:
                edges.append((self.time, "ref"))
                if self._detector_active():
                    self._compare("ref")
                self._shift_reference(1 / self.f_ref_hz)
                self._update_hold()
                continue
            if self.pending and self.time >= self.pending[0]:
                self.pending.pop(0)
                edges.append((self.time, "fb"))
                if self._detector_active():
                    self._compare("fb")
                continue
            if self.time >= until_s:
                return edges

    # set-ups for the benches

    def place_in_lock(self, band=None, settle_cycles=400):
        """Puts the loop in lock on band at the present reference frequency,
        with the next feedback edge on the next reference edge, and lets it settle."""
        if band is not None:
            self.band = band
        target = self.f_ref_hz * self.divider_ratio * self.count
        vtune = self.vco[self.band].solve(target / (1 + self.drift))
        self.filter.set(vtune, vtune)
        self.enabled = True
        self.oscillator_running = True
        self.preset = False
        self.held = False
        self._release_at = None
        self.up = self.down = False
        self.reset_at = None
        self.pending = []
        self._nominal = None
        self._schedule_reference()
        lead = self._next_reference - self.time - self.delay
        while lead <= 0:
            lead += 1 / self.f_ref_hz
        self.count_phase = max(0.0, 1.0 - lead * self.f_ref_hz)
        self.advance(self._next_reference + (settle_cycles - 0.5) / self.f_ref_hz)
        return vtune

    def step_response(self, step_s, cycles, start=None, vtune_start=None):
        """Phase error (feedback edge less reference edge, positive when the
        feedback is late) at each reference edge after the reference is moved
        step_s earlier. With start="lock" the step is applied in lock. With
        start="preset" the loop runs on preset, preset is released one period
        before a feedback edge, and the reference edge is placed step_s ahead of
        that feedback edge, so the first comparison carries the step. vtune_start
        replaces the preset level for that start, for a preset that holds vtune
        a little away from preset_v. Without start, the loop starts from preset
        when vtune_start is given and in lock otherwise."""
        if cycles < 1:
            raise ValueError("at least one cycle is needed")
        if start is None:
            start = "lock" if vtune_start is None else "preset"
        if vtune_start is not None and start != "preset":
            raise ValueError("vtune_start applies to start='preset' only")
        period = 1 / self.f_ref_hz
        if start == "lock":
            self.place_in_lock()
        elif start == "preset":
            if vtune_start is not None:
                self.preset_pull = Preset(vtune_start, self.preset_pull.tau)
                self.filter.set(vtune_start, vtune_start)
            self.enabled = True
            self.oscillator_running = True
            self.preset = True
            self._schedule_reference()
            self.advance(self.time + 40 * period)
            while True:
                edges = self.advance(self.time + period)
                feedback = [t for t, kind in edges if kind == "fb"]
                if feedback:
                    break
            frequency = self.frequency() * self.divider_rate(self.band, self.vtune)[0] / self.count
            closing = feedback[-1] + 2 / frequency
            self.advance(closing - period)
            self._shift_reference(closing - step_s - self._nominal)
            self.preset = False
        else:
            raise ValueError(f"unknown start {start!r}")

        if start == "lock":
            self._shift_reference(-step_s)
        first = self._next_reference
        edges = self.advance(first + (cycles - 0.5) * period)
        return pair_edges(edges, period, first)


def pair_edges(edges, period, first=None):
    """Times of the reference edges from first on, and the phase error of the
    feedback edge nearest each of them."""
    references = np.array([t for t, kind in edges if kind == "ref"])
    feedback = np.array([t for t, kind in edges if kind == "fb"])
    if first is not None:
        references = references[references >= first - 1e-15]
    if references.size == 0 or feedback.size == 0:
        raise ValueError("no reference or no feedback edge to compare")
    nearest = np.abs(feedback[None, :] - references[:, None]).argmin(axis=1)
    errors = feedback[nearest] - references
    keep = np.abs(errors) < period / 2
    origin = references[0]
    return references[keep] - origin, errors[keep]
