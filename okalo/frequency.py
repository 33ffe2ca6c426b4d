"""Oscillation frequency finder"""

import re
import sys

import numpy as np

from okalo.textio import ExitParser, finite_numbers, is_number, read_lines

MIN_CROSSINGS = 8


class RecordError(ValueError):
    """A transient record that cannot be read or measured."""


class NotOscillating(RecordError):
    """A record that shows no steady oscillation."""


def read_record(path):
    """Read an ngspice wrdata record and return (time, signal) arrays.

    The record holds a header line of vector names, then columns of time
    and one or more signals. With two or more signal columns the signal is
    the first minus the second, else it is the single signal column.
    """
    lines = read_lines(path, RecordError, "record")

    # Split header and data
    header = None
    width = None
    rows = []
    numbers = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if header is None and not rows and not is_number(fields[0]):
            header = fields
            width = len(fields)
            continue
        if width is None:
            width = len(fields)
        if len(fields) != width:
            raise RecordError(
                f"{path}: line {number}: ragged line with {len(fields)} fields where {width} are expected")
        values = finite_numbers(fields, f"{path}: line {number}", RecordError)
        rows.append(values)
        numbers.append(number)

    # Check shape
    if not rows:
        if header is None:
            raise RecordError(f"{path}: empty record")
        raise RecordError(f"{path}: header but no data")
    if width < 2:
        raise RecordError(f"{path}: fewer than two columns, time and a signal are needed")
    data = np.array(rows)
    time = data[:, 0]

    # Check time order
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise RecordError(
            f"{path}: line {numbers[index]}: time {time[index]:.9g} s does not increase "
            f"(previous {time[index - 1]:.9g} s)")

    # Form the differential signal
    if width >= 3:
        signal = data[:, 1] - data[:, 2]
    else:
        signal = data[:, 1]
    return time, signal


def find_frequency(time, signal, skip=10e-9, floor=0.05, steadiness=0.1):
    """Return the oscillation frequency in Hz from rising zero crossings.

    Samples before skip seconds are dropped. A record whose envelope over the
    last two thirds of the rest is not steady, whose mean peak amplitude is
    below floor volts, or that has fewer than 8 rising crossings raises
    NotOscillating.
    """
    time, signal = _after_skip(time, signal, skip)
    crossings = _rising_crossings(time, signal)
    if crossings.size < MIN_CROSSINGS:
        raise NotOscillating(
            f"{crossings.size} rising crossings after {skip * 1e9:g} ns, "
            f"at least {MIN_CROSSINGS} are needed")

    # A kicked tank that cannot oscillate still rings with clean crossings
    # for about 13 ns, so demand a steady envelope above the floor.
    swing, peak = _cycles(time, signal)
    mean_swing = swing.mean()
    drift = (swing[-1] - swing[0]) / mean_swing
    if abs(drift) > steadiness:
        trend = "grows" if drift > 0 else "decays"
        raise NotOscillating(
            f"cycle amplitude {trend} from {swing[0]:.3g} V to {swing[-1]:.3g} V peak to peak "
            f"(limit {steadiness:.0%} of its mean)")
    spread = (swing.max() - swing.min()) / mean_swing
    if spread > steadiness:
        raise NotOscillating(
            f"cycle amplitude varies by {spread:.1%} of its mean (limit {steadiness:.1%})")
    if peak.mean() < floor:
        raise NotOscillating(
            f"mean peak amplitude {peak.mean() * 1e3:.3g} mV is below the floor of "
            f"{floor * 1e3:.3g} mV")

    return float((crossings.size - 1) / (crossings[-1] - crossings[0]))


def amplitude(time, signal, skip=10e-9):
    """Return the mean per-cycle peak of |signal| in volts over the last two thirds after skip."""
    time, signal = _after_skip(time, signal, skip)
    _, peak = _cycles(time, signal)
    return float(peak.mean())


def checked_record(time, signal, error=RecordError, name="record"):
    """Return time and signal as float arrays, or raise error(...) where they
    differ in shape, hold a non-finite value or time does not rise strictly."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise error(
            f"{name}: time and signal must be 1-D arrays of one length, got {time.shape} and {signal.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise error(f"{name}: time or signal holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise error(f"{name}: time does not increase strictly")
    return time, signal


def _after_skip(time, signal, skip):
    time, signal = checked_record(time, signal)

    # Drop the start-up
    keep = time >= skip
    if np.count_nonzero(keep) < 2:
        raise NotOscillating(f"no data after {skip * 1e9:g} ns")
    return time[keep], signal[keep]


def _rising_index(signal):
    # Count rising crossings only, so an offset or an uneven duty cycle
    # cannot move the period estimate.
    return np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))


def _rising_crossings(time, signal):
    index = _rising_index(signal)
    before = signal[index]
    after = signal[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (-before) / (after - before)


def _cycles(time, signal):
    """Return per-cycle peak-to-peak and peak |signal| over the last two thirds."""
    start = time[0] + (time[-1] - time[0]) / 3
    signal = signal[time >= start]
    index = _rising_index(signal)
    if index.size < 2:
        raise NotOscillating("no full cycle in the last two thirds of the record")

    # Cut at rising crossings, dropping the partial cycle at the end
    starts = index + 1
    high = np.maximum.reduceat(signal, starts)[:-1]
    low = np.minimum.reduceat(signal, starts)[:-1]
    peak = np.maximum.reduceat(np.abs(signal), starts)[:-1]
    return high - low, peak


def main(argv=None):
    parser = ExitParser(
        prog="okalo.frequency",
        description="Print the oscillation frequency of an ngspice wrdata record in GHz.")
    parser.add_argument("record", help="wrdata file with time and one or two signal columns")
    parser.add_argument("--skip", type=float, default=10e-9, help="start-up time to drop in seconds")
    parser.add_argument("--floor", type=float, default=0.05, help="least mean peak amplitude in volts")
    parser.add_argument("--name", default="f_ghz", help="name printed before the value")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[A-Za-z_]\w*", args.name):
        parser.error(f"bad name '{args.name}', use letters, digits and underscores")

    try:
        time, signal = read_record(args.record)
    except RecordError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    try:
        frequency = find_frequency(time, signal, skip=args.skip, floor=args.floor)
    except RecordError as error:
        print(f"{parser.prog}: {args.record}: {error}", file=sys.stderr)
        return 1

    print(f"{args.name} = {frequency / 1e9:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
