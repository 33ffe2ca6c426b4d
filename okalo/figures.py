"""Bench figures from transient records"""

import sys

import numpy as np

from okalo.frequency import NotOscillating, RecordError, amplitude, find_frequency, read_record
from okalo.textio import ExitParser


def divider_error(out_time, out_signal, div_time, div_signal, skip=10e-9):
    """Return (f_out, f_div, error_pct): how far twice the divider's frequency lies from the input's."""
    f_out = find_frequency(out_time, out_signal, skip=skip)
    f_div = find_frequency(div_time, div_signal, skip=skip)
    return f_out, f_div, abs(2 * f_div - f_out) / f_out * 100


def peak_swing(time, signal, skip=10e-9):
    """Return the mean per-cycle peak in volts of a steady oscillation."""
    find_frequency(time, signal, skip=skip)
    return amplitude(time, signal, skip=skip)


def settle_time(time, signal, final, share=0.9):
    """Return the time after which every cycle's peak stays at or above share * final.

    Cycles are cut at rising zero crossings, and the stretch before the
    first crossing counts as one cycle. The time returned is the start of
    the first cycle of the last unbroken run of cycles above the bar.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if final <= 0:
        raise RecordError(f"final amplitude must be positive, got {final:g} V")
    index = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0)) + 1
    starts = np.concatenate(([0], index))
    peaks = np.maximum.reduceat(np.abs(signal), starts)

    # Drop the partial cycle at the end of the record
    peaks = peaks[:-1]
    starts = starts[:-1]
    if peaks.size == 0 or peaks[-1] < share * final:
        reached = peaks.max() if peaks.size else 0.0
        raise NotOscillating(
            f"the amplitude does not stay above {share:.0%} of {final:.3g} V by the end of the record "
            f"(largest cycle peak {reached:.3g} V)")
    below = np.flatnonzero(peaks < share * final)
    first = below[-1] + 1 if below.size else 0
    return float(time[starts[first]])


def cycle_peaks(time, signal, start, stop):
    """Return (times, peaks) of the whole cycles between start and stop.

    Cycles are cut at rising zero crossings, and each is stamped with the
    time of its own crossing.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size == 0 or time[0] > start or time[-1] < stop or not start < stop:
        raise RecordError(f"the record does not span {start * 1e9:g} to {stop * 1e9:g} ns")
    keep = (time >= start) & (time <= stop)
    time, signal = time[keep], signal[keep]
    index = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0)) + 1
    if index.size < 2:
        raise NotOscillating(f"fewer than two rising crossings between {start * 1e9:g} and {stop * 1e9:g} ns")
    peaks = np.maximum.reduceat(np.abs(signal), index)[:-1]
    return time[index[:-1]], peaks


def toggle_settling(time, signal, change, stop, tail=100e-9, band=0.05):
    """Return (final, settle) of the amplitude after a mode change.

    final is the mean cycle peak over the last tail seconds before stop,
    and settle the time from change until every later cycle's peak lies
    within band of final.
    """
    if not 0 < tail < stop - change:
        raise RecordError(f"a tail of {tail * 1e9:g} ns does not fit between {change * 1e9:g} and {stop * 1e9:g} ns")
    moments, peaks = cycle_peaks(time, signal, change, stop)
    final = float(np.mean(peaks[moments >= stop - tail]))
    outside = np.flatnonzero(np.abs(peaks / final - 1) > band)
    if outside.size and moments[outside[-1]] >= stop - tail:
        raise NotOscillating(f"the amplitude is still {band:.0%} off its final {final:.3g} V in the last "
                             f"{tail * 1e9:g} ns before {stop * 1e9:g} ns")
    settled = moments[outside[-1] + 1] if outside.size else moments[0]
    return final, float(settled - change)


def pushing(low_time, low_signal, high_time, high_signal, step, skip=10e-9):
    """Return (f_low, f_high, magnitude in Hz/V) for two records taken step volts apart."""
    if step <= 0:
        raise RecordError(f"supply step must be positive, got {step:g} V")
    f_low = find_frequency(low_time, low_signal, skip=skip)
    f_high = find_frequency(high_time, high_signal, skip=skip)
    return f_low, f_high, abs(f_high - f_low) / step


def _main_figures(args):
    out_time, out_signal = read_record(args.output)
    div_time, div_signal = read_record(args.divider)
    f_out, f_div, error = divider_error(out_time, out_signal, div_time, div_signal, skip=args.skip)
    print(f"f_ghz = {f_out / 1e9:.6f}")
    print(f"f_div_ghz = {f_div / 1e9:.6f}")
    print(f"div_error_pct = {error:.4f}")


def _swing_figures(args):
    time, signal = read_record(args.output)
    print(f"vpk_mv = {peak_swing(time, signal, skip=args.skip) * 1e3:.2f}")


def window_frequency(time, signal, start, length):
    """Return the frequency in Hz over the stretch of a record from start to start + length."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    stop = start + length
    if time.size == 0 or time[-1] < stop:
        end = time[-1] if time.size else 0.0
        raise RecordError(f"the record ends at {end * 1e9:g} ns, before {stop * 1e9:g} ns")
    keep = time <= stop
    return find_frequency(time[keep], signal[keep], skip=start)


def _startup_figures(args):
    settled_time, settled_signal = read_record(args.settled)
    final = peak_swing(settled_time, settled_signal, skip=args.skip)
    f_settled = find_frequency(settled_time, settled_signal, skip=args.skip)
    time, signal = read_record(args.start)
    t90 = settle_time(time, signal, final) - args.enable
    f_enable = window_frequency(time, signal, args.enable + args.after, args.length)
    print(f"final_mv = {final * 1e3:.2f}")
    print(f"t90_ns = {t90 * 1e9:.2f}")
    print(f"f_settled_ghz = {f_settled / 1e9:.6f}")
    print(f"f_after_enable_ghz = {f_enable / 1e9:.6f}")
    print(f"f_error_mhz = {(f_enable - f_settled) / 1e6:.3f}")


def _pushing_figures(args):
    low_time, low_signal = read_record(args.low)
    high_time, high_signal = read_record(args.high)
    f_low, f_high, slope = pushing(low_time, low_signal, high_time, high_signal, args.step, skip=args.skip)
    print(f"f_low_supply_ghz = {f_low / 1e9:.6f}")
    print(f"f_high_supply_ghz = {f_high / 1e9:.6f}")
    print(f"kvdd_mhz_per_v = {slope / 1e6:.3f}")


def _toggle_figures(args):
    time, signal = read_record(args.tank)
    high, _ = toggle_settling(time, signal, args.skip, args.low_power)
    low, to_low = toggle_settling(time, signal, args.low_power, args.high_performance)
    back, to_high = toggle_settling(time, signal, args.high_performance, args.stop)
    print(f"vpk_high_performance_mv = {high * 1e3:.2f}")
    print(f"vpk_low_power_mv = {low * 1e3:.2f}")
    print(f"vpk_back_mv = {back * 1e3:.2f}")
    print(f"settle_to_low_power_ns = {to_low * 1e9:.2f}")
    print(f"settle_to_high_performance_ns = {to_high * 1e9:.2f}")


def main(argv=None):
    parser = ExitParser(prog="okalo.figures", description="Print bench figures from ngspice wrdata records.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=ExitParser)

    # Frequency and divider
    command = commands.add_parser("main", help="oscillator and divider frequencies")
    command.add_argument("output", help="record of the buffered output")
    command.add_argument("divider", help="record of the divide-by-two output")
    command.set_defaults(run=_main_figures)

    # Swing
    command = commands.add_parser("swing", help="peak differential swing")
    command.add_argument("output", help="record of the buffered output")
    command.set_defaults(run=_swing_figures)

    # Start-up
    command = commands.add_parser("startup", help="time to 90% of the settled amplitude")
    command.add_argument("start", help="record from enable on")
    command.add_argument("settled", help="record of the same sample started settled")
    command.add_argument("--enable", type=float, required=True, help="time of the enable edge in seconds")
    command.add_argument("--after", type=float, default=300e-9,
                         help="time after enable at which the frequency is read, in seconds")
    command.add_argument("--length", type=float, default=40e-9, help="length of that reading in seconds")
    command.set_defaults(run=_startup_figures)

    # Supply pushing
    command = commands.add_parser("pushing", help="frequency change per volt of supply")
    command.add_argument("low", help="record at the lower supply")
    command.add_argument("high", help="record at the higher supply")
    command.add_argument("--step", type=float, required=True, help="supply step between the records in volts")
    command.set_defaults(run=_pushing_figures)

    # Mode toggle
    command = commands.add_parser("toggle", help="amplitude and settling of both modes")
    command.add_argument("tank", help="record of the tank from enable on")
    command.add_argument("--low-power", type=float, required=True, help="time of the low-power request in seconds")
    command.add_argument("--high-performance", type=float, required=True,
                         help="time of the high-performance request in seconds")
    command.add_argument("--stop", type=float, required=True, help="end of the record in seconds")
    command.set_defaults(run=_toggle_figures)

    for command in commands.choices.values():
        command.add_argument("--skip", type=float, default=10e-9, help="start-up time to drop in seconds")
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except RecordError as error:
        print(f"okalo.figures {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
