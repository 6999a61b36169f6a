# -----------------------------------------------------------------------------
# model_measure.py : linearity and period figures of the model bench
# -----------------------------------------------------------------------------
import math
import re

_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_PERIOD = re.compile(r"^period current_a=(\S+) period_ns=(\S+)$")


# Reading
def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{what}: not finite: {text!r}")
    return value


def read_values(text, names):
    """The named 'name = number' lines of a simulator log; any missing or
    garbled one raises."""
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match and match[1] in names:
            values[match[1]] = _number(match[2], match[1])
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError("missing from the log: " + ", ".join(missing))
    return values


def read_periods(text):
    """(current in A, period in ns) pairs of the model's rate bench, in the
    order printed; the bench must have printed its closing 'done'."""
    periods = []
    for line in text.splitlines():
        if line.startswith("period "):
            match = _PERIOD.match(line.strip())
            if not match:
                raise ValueError(f"garbled period line: {line!r}")
            periods.append((_number(match[1], "current"), _number(match[2], "period")))
    if "done" not in text.split():
        raise ValueError("the rate bench did not finish")
    if not periods:
        raise ValueError("the rate bench printed no period")
    return periods


# Linearity
def linear_fit(currents, rates):
    """Ordinary least-squares line rate = slope * current + intercept."""
    count = len(currents)
    mean_current = sum(currents) / count
    mean_rate = sum(rates) / count
    spread = sum((current - mean_current) ** 2 for current in currents)
    if spread == 0:
        raise ValueError("the currents are all equal")
    slope = sum((current - mean_current) * (rate - mean_rate)
                for current, rate in zip(currents, rates)) / spread
    return slope, mean_rate - slope * mean_current


def linearity_pct(currents, rates):
    """Largest |f - (a I + b)| / (a I + b) in percent over an ordinary
    least-squares line through the rates. Returns (figure, fitted rates)."""
    if len(currents) != len(rates):
        raise ValueError("currents and rates differ in number")
    if len(currents) < 3:
        raise ValueError("fewer than three points")
    for value in list(currents) + list(rates):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"not a positive number: {value!r}")
    if len(set(currents)) != len(currents):
        raise ValueError("two points share a current")

    slope, intercept = linear_fit(currents, rates)
    fitted = [slope * current + intercept for current in currents]
    if min(fitted) <= 0:
        raise ValueError("the fitted line is not positive over the currents")
    worst = max(abs(rate - fit) / fit for rate, fit in zip(rates, fitted))
    return 100.0 * worst, fitted


def log_currents(low, high, count):
    """count currents spaced evenly in logarithm from low to high."""
    ratio = high / low
    return [low * ratio ** (index / (count - 1)) for index in range(count)]


# Agreement
def period_error_pct(model_ns, pixel_ns):
    """Signed error of the model's period against the transistors', in
    percent of the transistors'."""
    for value in (model_ns, pixel_ns):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"not a positive period: {value!r}")
    return 100.0 * (model_ns - pixel_ns) / pixel_ns


def worst_period_error_pct(model_ns, pixel_periods_ns):
    """Largest magnitude of the error over the transistor periods."""
    if not pixel_periods_ns:
        raise ValueError("no transistor period")
    return max(abs(period_error_pct(model_ns, period)) for period in pixel_periods_ns)
