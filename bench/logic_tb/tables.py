import bisect
import json

# analog-to-logic polarities
HI_ABOVE_HALF = 1
TRIM_DUTY_SIGN = +1
VLOW_BELOW_LOW_TAP = 1
VHIGH_ABOVE_HIGH_TAP = 1
BAND_FREQUENCY_SIGN = -1


class TableError(ValueError):
    pass


def interpolate(grid, values, x):
    if x <= grid[0]:
        return values[0]
    if x >= grid[-1]:
        return values[-1]
    index = bisect.bisect_right(grid, x) - 1
    weight = (x - grid[index]) / (grid[index + 1] - grid[index])
    return values[index] * (1 - weight) + values[index + 1] * weight


def frequency(parameters, code, vtune):
    return interpolate(parameters["vco"]["vtune_v"], parameters["vco"]["f_hz"][code], vtune)


def target_hz(parameters, f_ref_hz):
    return f_ref_hz * parameters["ilfd"]["ratio"] * parameters["dividers"].get("ratio", 10)


def scaled(parameters, factor):
    """A copy with every tuning-table frequency multiplied by factor."""
    copy = json.loads(json.dumps(parameters))
    copy["vco"]["f_hz"] = [[value * factor for value in row] for row in copy["vco"]["f_hz"]]
    return copy


def reshaped(parameters, step_factor, reach_factor, centre=8, reach_above=None):
    """A copy with the band steps and each band's tuning about the preset voltage stretched by the factors;
    reach_above, when given, stretches the tuning above the preset voltage instead of reach_factor."""
    copy = json.loads(json.dumps(parameters))
    middle = parameters["preset_v"]
    above = reach_factor if reach_above is None else reach_above
    anchor = frequency(parameters, centre, middle)
    rows = []
    for code, row in enumerate(parameters["vco"]["f_hz"]):
        level = frequency(parameters, code, middle)
        rows.append([anchor + (level - anchor) * step_factor + (value - level) * (above if vtune > middle else reach_factor)
                     for vtune, value in zip(parameters["vco"]["vtune_v"], row)])
    copy["vco"]["f_hz"] = rows
    return copy


def between(parameters, code, share, f_ref_hz):
    """A copy scaled so that the target lies share of the way from code to code + 1 at the preset voltage."""
    middle = parameters["preset_v"]
    upper, lower = frequency(parameters, code, middle), frequency(parameters, code + 1, middle)
    return scaled(parameters, target_hz(parameters, f_ref_hz) / (upper - share * (upper - lower)))


def accepted_codes(parameters, f_ref_hz):
    low, high = parameters["window_v"]
    target = target_hz(parameters, f_ref_hz)
    return [code for code in range(16)
            if frequency(parameters, code, low) <= target <= frequency(parameters, code, high)]


def best_code(parameters, f_ref_hz):
    """The accepted code whose tuning curve meets the target nearest the preset voltage."""
    target = target_hz(parameters, f_ref_hz)
    middle = parameters["preset_v"]
    codes = accepted_codes(parameters, f_ref_hz)
    if not codes:
        raise TableError("no code holds the target inside the window")
    return min(codes, key=lambda code: abs(frequency(parameters, code, middle) - target))


def window_flags(vtune, low_tap, high_tap):
    """vlow and vhigh as the window comparators drive them."""
    vlow = VLOW_BELOW_LOW_TAP if vtune < low_tap else 1 - VLOW_BELOW_LOW_TAP
    vhigh = VHIGH_ABOVE_HIGH_TAP if vtune > high_tap else 1 - VHIGH_ABOVE_HIGH_TAP
    return vlow, vhigh


def check_band_polarity(parameters):
    middle = parameters["preset_v"]
    for code in range(15):
        step = frequency(parameters, code + 1, middle) - frequency(parameters, code, middle)
        if step == 0 or (step > 0) != (BAND_FREQUENCY_SIGN > 0):
            raise TableError(f"tuning table breaks the band polarity between codes {code} and {code + 1}")


class DutyModel:
    """The corrector's duty against its code and the chopped comparator's view of it."""

    def __init__(self, duty_at_zero=0.469, step=0.001, offset=0.0035):
        self.duty_at_zero = duty_at_zero
        self.step = step
        self.offset = offset

    def duty(self, code):
        return self.duty_at_zero + TRIM_DUTY_SIGN * self.step * code

    def seen(self, duty, chop):
        # the comparator's offset changes sign with chop, its output sense does not
        return duty + (self.offset if chop == 0 else -self.offset)

    def ideal_code(self):
        return (0.5 - self.duty_at_zero) / (TRIM_DUTY_SIGN * self.step)

    def answer(self, duty, chop):
        """hi for an averaged duty in a chop phase."""
        return HI_ABOVE_HALF if self.seen(duty, chop) > 0.5 else 1 - HI_ABOVE_HALF
