"""Trim-code search: the code whose oscillator frequency is nearest the target."""

TARGET_HZ = 915e6
CODES = 64


class TrimError(RuntimeError):
    pass


def best_code(frequency_of, target=TARGET_HZ, codes=CODES):
    """Search a frequency that rises with the code; return (code, frequencies seen).

    frequency_of(code) gives the settled frequency in Hz, 0 for a code that
    does not oscillate. The first code at or above target is found by
    bisection and compared with the code below it; a tie goes to the lower
    code.
    """
    seen = {}

    def measure(code):
        if code not in seen:
            value = frequency_of(code)
            if value is None or value < 0 or value != value:
                raise TrimError("code %d gave no frequency" % code)
            seen[code] = value
        return seen[code]

    low, high = 0, codes - 1
    if measure(high) < target:
        chosen = high
    elif measure(low) >= target:
        chosen = low
    else:
        while high - low > 1:
            middle = (low + high) // 2
            if measure(middle) >= target:
                high = middle
            else:
                low = middle
        chosen = high if measure(high) - target < target - measure(low) else low
    ordered = [seen[code] for code in sorted(seen)]
    if any(later < earlier for earlier, later in zip(ordered[:-1], ordered[1:])):
        raise TrimError("frequency falls as the code rises: %s" % sorted(seen.items()))
    return chosen, seen


def range_ends(seen, codes=CODES):
    """Frequencies of code 0 and the top code, each of which must oscillate.

    A dead code counts as 0 Hz inside the search, where it only steers the
    bisection; at the ends of the range it would read as a frequency below
    any band, so there it is a failure.
    """
    ends = []
    for code in (0, codes - 1):
        if code not in seen:
            raise TrimError("code %d was not measured" % code)
        if not seen[code] > 0:
            raise TrimError("code %d does not oscillate" % code)
        ends.append(seen[code])
    return tuple(ends)


def largest_step(seen, low=880e6, high=960e6):
    """Largest frequency step between adjacent measured codes inside [low, high]."""
    steps = [seen[code + 1] - seen[code] for code in sorted(seen)
             if code + 1 in seen and low <= seen[code] <= high and low <= seen[code + 1] <= high]
    if not steps:
        raise TrimError("no adjacent pair of measured codes inside the band")
    return max(steps)
