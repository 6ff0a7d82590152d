import math

BAND = 0.02


class ChoiceError(ValueError):
    pass


def checked(points, what):
    """Sorted (x, value) pairs, with every value a positive finite number and every x distinct."""
    result = []
    for x, value in points:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise ChoiceError(f"{what} at {x} is {value!r}, not a positive number")
        result.append((float(x), float(value)))
    if not result:
        raise ChoiceError(f"no {what} to choose from")
    result.sort()
    if len({x for x, _ in result}) != len(result):
        raise ChoiceError(f"{what} is given twice for one point")
    return result


def choose_length(curve, rule_minimum, band=BAND):
    """Shortest L whose Ion/Ioff lies within the band below the curve's peak."""
    points = checked(curve, "Ion/Ioff")
    if points[0][0] < rule_minimum - 1e-9:
        raise ChoiceError(f"the curve starts at L {points[0][0]} um, below the rule minimum {rule_minimum} um")
    peak = max(value for _, value in points)
    peak_length = min(length for length, value in points if value == peak)
    length = min(length for length, value in points if value >= (1 - band)*peak)
    reasons = []
    if math.isclose(peak_length, rule_minimum):
        reasons.append("Gat.a4")
    if peak_length == points[-1][0]:
        reasons.append("sweep")
    return {"length": length, "peak": peak, "peak_length": peak_length, "bound": " and ".join(reasons) or "none"}


def choose_width(ion_per_area, widest):
    """Width with the highest Ion per area, the narrower one on a tie."""
    points = checked(ion_per_area, "Ion per area")
    best = max(value for _, value in points)
    width = min(width for width, value in points if value == best)
    return {"width": width, "value": best, "bound": "row" if math.isclose(width, widest) else "none"}


def choose_header(efficiency, area, rule_minimum, widest, band=BAND):
    """L from the Ion/Ioff curve at the finger width, W from Ion per area at that L, until both settle.

    efficiency maps each width to its (L, Ion/Ioff) curve, area maps each L to its (W, Ion per area)
    points. The search starts at the widest finger.
    """
    width = widest
    tried = []
    while width not in tried:
        tried.append(width)
        if width not in efficiency:
            raise ChoiceError(f"no Ion/Ioff curve at W {width} um")
        length = choose_length(efficiency[width], rule_minimum, band)
        if length["length"] not in area:
            raise ChoiceError(f"no Ion per area at L {length['length']} um")
        found = choose_width(area[length["length"]], widest)
        if found["width"] == width:
            return length, found
        width = found["width"]
    raise ChoiceError(f"L and W do not settle, widths tried {tried}")
