import math

TARGETS = {"p1": 2.2, "p2": 1.1, "n1": -2.2, "sto": -1.8}


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def regulation(below, above, target):
    """Mean of a hysteretic output and its error in % of the target, positive when the magnitude is high.

    below and above are the output voltages at which the BELOW and ABOVE comparators switch. A spare
    half charges an output of its polarity that is not above its high tap, so every output is topped up
    to its ABOVE threshold and rides there; BELOW only sets a request once the output has fallen through
    the window, which the fill halves keep from happening at the default loads.
    """
    below = _number("below", below)
    above = _number("above", above)
    target = _number("target", target)
    if target == 0:
        raise ValueError("the target must not be zero")
    if below / target <= 0 or above / target <= 0:
        raise ValueError(f"thresholds {below:g} and {above:g} V do not share the sign of the {target:g} V target")

    mean = above
    error_pct = 100 * (mean - target) / target
    return mean, error_pct
