# ==============================================================================
# prbs.py  PRBS patterns and PWL sources
# ==============================================================================

# Orders with taps x^order + x^(order-1) + 1
ORDERS = (7, 15)

FEMTOSECOND = 1e-15


def prbs(order, count, seed=None):
    """Bits of a Fibonacci LFSR, the seed giving the first `order` bits, MSB first."""
    if order not in ORDERS:
        raise ValueError(f"PRBS order {order} is not one of {ORDERS}")
    if count < 0:
        raise ValueError("negative bit count")
    mask = (1 << order) - 1
    state = mask if seed is None else int(seed)
    if not 0 < state <= mask:
        raise ValueError(f"seed must be a nonzero {order}-bit value")

    bits = []
    for _ in range(count):
        bits.append((state >> (order - 1)) & 1)
        feedback = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        state = ((state << 1) | feedback) & mask
    return bits


def pwl(bits, period, edge, low, high, start):
    """Points 't v t v ...' of an NRZ PWL source, edges centred on the bit boundaries."""
    if not 0 < edge < period:
        raise ValueError("edge must be positive and shorter than the bit period")
    if start < edge / 2:
        raise ValueError("start must leave room for half an edge")
    levels = {0: str(low), 1: str(high)}

    points = [(0.0, levels[0])]
    previous = 0
    for index, bit in enumerate(bits):
        if bit not in (0, 1):
            raise ValueError(f"bit {index} is {bit!r}, not 0 or 1")
        if bit != previous:
            boundary = start + index * period
            points.append((boundary - edge / 2, levels[previous]))
            points.append((boundary + edge / 2, levels[bit]))
        previous = bit
    points.append((start + len(bits) * period, levels[previous]))

    # Times in whole femtoseconds
    ticks = [round(time / FEMTOSECOND) for time, _ in points]
    if ticks[1] == 0:
        ticks, points = ticks[1:], points[1:]
    if any(later <= earlier for earlier, later in zip(ticks, ticks[1:])):
        raise ValueError("PWL times collide at femtosecond resolution")
    return " ".join(f"{tick}e-15 {value}" for tick, (_, value) in zip(ticks, points))
