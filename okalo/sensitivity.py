"""Static sensitivity from small DC steps"""

import math

from okalo.frequency import RecordError, find_frequency


class StepError(RecordError):
    """Step records from which no sensitivity can be taken."""


def step_sensitivity(reference, stepped, step, skip):
    """Return (df/dx in Hz per unit of x, reference frequency in Hz).

    reference and stepped are (time, differential voltage) records of two
    running transients that differ only by a DC step of size step in x (A
    or V), each read from skip seconds on. A record that shows no steady
    oscillation raises NotOscillating, and a zero or non-finite step
    raises StepError.
    """
    step = float(step)
    if not math.isfinite(step) or step == 0:
        raise StepError(f"step of {step} is not a finite, non-zero size")
    frequencies = []
    for name, (time, signal) in (("reference", reference), ("stepped", stepped)):
        try:
            frequencies.append(find_frequency(time, signal, skip=skip))
        except RecordError as error:
            raise type(error)(f"{name} record: {error}") from None
    return (frequencies[1] - frequencies[0]) / step, frequencies[0]
