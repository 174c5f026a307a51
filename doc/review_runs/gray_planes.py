"""Behavioural model of the Gray-coded bit-plane conversion, for the second review."""

import itertools

import numpy

BITS = 8
CODES = 1 << BITS


def gray(code):
    return code ^ (code >> 1)


def gray_decode(value):
    code = value.copy()
    shift = value >> 1
    while numpy.any(shift):
        code ^= shift
        shift >>= 1
    return code


def plane_thresholds(plane):
    return [t for t in range(1, CODES)
            if (gray(t) >> plane) & 1 != (gray(t - 1) >> plane) & 1]


def comparison_times(order):
    times, start = {}, 0
    for plane in order:
        count = len(plane_thresholds(plane))
        times[plane] = start + numpy.arange(count)
        start += count
    return times


def plane_bits(level, plane, overdrive, drift, times):
    """Bit that plane keeps for pixels at level (LSB below the RAMP start).

    The comparator decides at the first threshold that lies at least the
    deciding overdrive below the pixel. A pixel that is never passed keeps
    the bit of the last interval, as long as BITX holds it.
    """
    thresholds = numpy.array(plane_thresholds(plane))
    seen = level[:, None] + drift * times[plane][None, :] / (CODES - 1)
    decided = thresholds[None, :] - seen >= overdrive
    first = numpy.argmax(decided, axis=1)
    passed = decided.any(axis=1)
    before = numpy.where(passed, thresholds[first] - 1, CODES - 1)
    return (gray(before) >> plane) & 1


def _finite(name, values, count=None):
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise ValueError(f"{name} must be a non-empty list of finite numbers")
    if count is not None and values.size != count:
        raise ValueError(f"{name} needs {count} values, not {values.size}")
    return values


def convert(level, overdrives, drift=0.0, order=None):
    level = _finite("level", level)
    overdrives = _finite("overdrives", overdrives, BITS)
    if not numpy.isfinite(drift):
        raise ValueError("drift must be finite")
    order = order or list(reversed(range(BITS)))
    if sorted(order) != list(range(BITS)):
        raise ValueError(f"order must name each of the {BITS} planes once")
    times = comparison_times(order)
    word = numpy.zeros(level.shape, dtype=int)
    for plane in range(BITS):
        word |= plane_bits(level, plane, overdrives[plane], drift, times) << plane
    return gray_decode(word)


def worst_error(level, codes):
    """Largest code error after a gain and offset fit, in LSB."""
    level, codes = _finite("level", level), _finite("codes", codes)
    if level.size != codes.size or level.size < 3:
        raise ValueError("a fit needs at least three levels, each with one code")
    gain, offset = numpy.polyfit(level, codes, 1)
    return numpy.max(numpy.abs(codes - (gain * level + offset)))


def worst_over_planes(level, low, high, drift=0.0):
    """Worst error with every plane at either the low or the high overdrive."""
    low_bits, high_bits = [], []
    times = comparison_times(list(reversed(range(BITS))))
    for plane in range(BITS):
        low_bits.append(plane_bits(level, plane, low, drift, times))
        high_bits.append(plane_bits(level, plane, high, drift, times))
    worst = 0.0
    for choice in itertools.product((0, 1), repeat=BITS):
        word = numpy.zeros(level.shape, dtype=int)
        for plane, high_side in enumerate(choice):
            word |= (high_bits if high_side else low_bits)[plane] << plane
        worst = max(worst, worst_error(level, gray_decode(word)))
    return worst


def main():
    level = numpy.arange(1.0, 254.0, 0.01)
    msb = BITS - 1

    # ideal decision
    print(f"equal overdrive in every plane: worst {worst_error(level, convert(level, [0.3] * BITS)):.2f} LSB")

    # case 3, the MSB plane decides late
    late = [0.3] * BITS
    late[msb] = 1.8
    single = convert(numpy.array([126.5]), late)[0]
    print(f"case 3: pixel 126.5 LSB below the start reads {single}")
    print(f"case 3: fine planes 0.3 LSB, MSB plane 1.8 LSB: worst {worst_error(level, convert(level, late)):.2f} LSB")
    print(f"case 3: each plane 0 or 1.99 LSB (the plan's rule): worst {worst_over_planes(level, 0.0, 1.99):.2f} LSB")
    for spread in (0.25, 0.5):
        print(f"case 3: each plane 0.3 or {0.3 + spread:.2f} LSB: worst {worst_over_planes(level, 0.3, 0.3 + spread):.2f} LSB")

    # case 4, BITX changes before the rows are read
    held = convert(numpy.array([200.5]), [0.0] * BITS)[0]
    word = gray(held) & ~(1 << msb)
    print(f"case 4: code {held} with its MSB latch following BITX to 0 reads {gray_decode(numpy.array([word]))[0]}")
    never_passed = sum(1 for code in range(CODES)
                       if any(code >= plane_thresholds(plane)[-1] for plane in range(BITS)))
    print(f"case 4: codes with a latch that RAMP never passes in one plane or more: {never_passed} of {CODES}")

    # case 1, V5 droops at a steady rate over the whole conversion
    for order_name, order in (("MSB first", None), ("LSB first", list(range(BITS)))):
        for drift in (0.1, 0.25, 0.5, 1.0, 4.0):
            codes = convert(level, [0.0] * BITS, drift, order)
            print(f"case 1: droop of {drift} LSB over the conversion, {order_name}: worst {worst_error(level, codes):.2f} LSB")

    # both rules at their limits together
    for drift in (0.1, 0.25):
        print(f"cases 1 and 3: planes 0.3 or 0.55 LSB with a droop of {drift} LSB: worst {worst_over_planes(level, 0.3, 0.55, drift):.2f} LSB")


if __name__ == "__main__":
    main()
