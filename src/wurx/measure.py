import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!|no such vector|"
                   r"warning from checkvalid|unable to open|is not a valid|could not find a valid", re.I)


class MeasureError(ValueError):
    pass


def check_log(text, source="the log"):
    """Fail on the first line of an ngspice log that reports an error."""
    for line in text.splitlines():
        if ERROR.search(line):
            raise MeasureError(f"{source}: {line.strip()}")


def figures(text, wanted=(), source="the log"):
    """{name: value} of every 'name = number' line. An error line, a garbled number or a missing name fails."""
    check_log(text, source)
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{source}: {match[1]} = {match[2]} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{source}: {match[1]} is {match[2]}")
        found[match[1].lower()] = value
    if not found:
        raise MeasureError(f"{source}: no line 'name = number' was printed")
    if missing := [name for name in wanted if name.lower() not in found]:
        raise MeasureError(f"{source}: no figure {', '.join(missing)}")
    return found


def agree(first, second, tolerance):
    """Whether two values differ by at most tolerance, in their own unit."""
    if tolerance < 0 or not all(map(math.isfinite, (first, second, tolerance))):
        raise MeasureError("agree takes finite values and a tolerance of 0 or more")
    return abs(first - second) <= tolerance


def agree_fraction(value, reference, fraction):
    """Whether value lies within fraction of a nonzero reference."""
    if not reference or fraction < 0 or not all(map(math.isfinite, (value, reference, fraction))):
        raise MeasureError("agree_fraction takes finite values, a nonzero reference and a fraction of 0 or more")
    return abs(value - reference) <= fraction * abs(reference)


def thermal_voltage(celsius):
    return 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19
