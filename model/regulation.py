import math

TARGETS = {"p1": 2.2, "p2": 1.1, "n1": -2.2, "sto": -1.8}


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def regulation(below, above, target):
    """Mean of a hysteretic output and its error in % of the target, positive when the magnitude is high.

    below and above are the output voltages at which the BELOW and ABOVE comparators switch. The
    request is set under the first and cleared over the second, so the output rides between them.
    """
    below = _number("below", below)
    above = _number("above", above)
    target = _number("target", target)
    if target == 0:
        raise ValueError("the target must not be zero")
    if below / target <= 0 or above / target <= 0:
        raise ValueError(f"thresholds {below:g} and {above:g} V do not share the sign of the {target:g} V target")

    # The sequencer clears a request while ABOVE is asserted, even with BELOW, so an inverted
    # window regulates at the ABOVE threshold with no hysteresis.
    low = below if abs(below) < abs(above) else above
    mean = (low + above) / 2
    error_pct = 100 * (mean - target) / target
    return mean, error_pct
