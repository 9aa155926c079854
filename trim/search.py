"""Successive approximation of the sign and magnitude trim code, with a neighbour check.

A larger code moves OUT - VIN up. The sign comes from the error at code 0, the
magnitude bits are set from the top down and each is kept while the error does
not change sign, and the code found is then compared with the next larger one,
which is the first to overshoot, since uneven cells can leave the code found a
whole step short.
"""

from dataclasses import dataclass, field

BITS = 4


class SearchError(RuntimeError):
    pass


@dataclass
class Result:
    code: int
    error: float
    raw: float
    in_range: bool
    errors: dict = field(default_factory=dict)

    @property
    def steps(self):
        return len(self.errors)


def search(evaluate, bits=BITS):
    """The signed code of least abs(error), with evaluate(code) giving OUT - VIN at that code."""
    errors = {}

    def error(code):
        if code not in errors:
            value = float(evaluate(code))
            if value != value or value in (float("inf"), float("-inf")):
                raise SearchError(f"the error at code {code} is not a number")
            errors[code] = value
        return errors[code]

    full_scale = 2 ** bits - 1
    raw = error(0)
    if raw == 0:
        return Result(0, raw, raw, True, errors)
    sign = -1 if raw > 0 else 1

    # a bit stays while the error keeps the sign it had at code 0
    magnitude = 0
    for bit in reversed(range(bits)):
        trial = magnitude | (1 << bit)
        if sign * error(sign * trial) <= 0:
            magnitude = trial

    in_range = magnitude < full_scale or sign * error(sign * magnitude) > 0
    best = sign * magnitude
    if magnitude < full_scale:
        neighbour = sign * (magnitude + 1)
        if abs(error(neighbour)) < abs(error(best)):
            best = neighbour
    return Result(best, error(best), raw, in_range, errors)
