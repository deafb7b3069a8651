import math

BITS = 6


def crossings(time, volts, threshold):
    """Times of the rising and falling crossings of threshold, linearly interpolated."""
    if len(time) != len(volts) or len(time) < 2:
        raise ValueError("waveform has fewer than two points or unequal columns")
    rising, falling = [], []
    for index in range(1, len(time)):
        before, after = volts[index - 1] - threshold, volts[index] - threshold
        if not (math.isfinite(before) and math.isfinite(after) and math.isfinite(time[index])):
            raise ValueError(f"waveform is not finite near t = {time[index]}")
        if time[index] <= time[index - 1]:
            raise ValueError(f"time does not increase at t = {time[index]}")
        if (before < 0) == (after < 0):
            continue
        moment = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
        (rising if after >= 0 else falling).append(moment)
    return rising, falling


def duty(time, volts, threshold):
    """High time over period in percent, over the whole cycles from the first rising crossing to the last."""
    rising, falling = crossings(time, volts, threshold)
    if len(rising) < 2:
        raise ValueError("fewer than two rising crossings, so no whole cycle")
    start, end = rising[0], rising[-1]
    high = 0.0
    for cycle in range(len(rising) - 1):
        falls = [moment for moment in falling if rising[cycle] < moment < rising[cycle + 1]]
        if len(falls) != 1:
            raise ValueError(f"cycle at t = {rising[cycle]} has {len(falls)} falling crossings")
        high += falls[0] - rising[cycle]
    return 100.0 * high / (end - start)


def period(time, volts, threshold):
    """Mean period over the whole cycles."""
    rising, _ = crossings(time, volts, threshold)
    if len(rising) < 2:
        raise ValueError("fewer than two rising crossings, so no period")
    return (rising[-1] - rising[0]) / (len(rising) - 1)


def search(above, bits=BITS):
    """Successive approximation of the trim code. above(code) is the comparator's answer, true when duty
    is above 50% at that code; a higher code raises duty. Returns the code and the trials in order."""
    code, trials = 0, []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        trials.append(trial)
        if not above(trial):
            code = trial
    return code, trials


def mean_code(first, second):
    """Mean of the two chop phases' codes, halves rounded up."""
    return (first + second + 1) // 2


def read_columns(path, count):
    """Rows of an ngspice wrdata file as columns: time and count signals."""
    columns = [[] for _ in range(count + 1)]
    with open(path) as table:
        for number, line in enumerate(table, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * count:
                raise ValueError(f"{path} line {number} has {len(words)} fields, not {2 * count}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise ValueError(f"{path} line {number} is not numeric") from None
            columns[0].append(values[0])
            for signal in range(count):
                columns[signal + 1].append(values[2 * signal + 1])
    if len(columns[0]) < 2:
        raise ValueError(f"{path} holds no waveform")
    return columns


def window(columns, start, end):
    """The rows of columns whose time lies in [start, end]."""
    rows = [index for index, moment in enumerate(columns[0]) if start <= moment <= end]
    if len(rows) < 2:
        raise ValueError(f"no waveform between {start} and {end}")
    return [[column[index] for index in rows] for column in columns]
