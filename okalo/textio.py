"""Text input shared by the measurement code: reading a file's lines and a
command-line parser that fails with one line."""

import argparse
import math
import sys


def read_lines(path, error, kind):
    """Return the lines of an ASCII file, or raise error(...) naming the
    file and what it was meant to be (kind, such as 'record' or 'table')."""
    try:
        with open(path, encoding="ascii") as handle:
            return handle.read().splitlines()
    except OSError as failure:
        raise error(f"{path}: cannot read {kind} ({failure.strerror})") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not a text {kind}") from None


class ExitParser(argparse.ArgumentParser):
    """Argument parser that exits with status 1 and a one-line message."""

    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(1)


def is_number(field):
    """True when float() reads the field."""
    try:
        float(field)
    except ValueError:
        return False
    return True


def finite_numbers(fields, where, error):
    """Return the fields as finite floats, or raise error(...) at where
    (such as 'file: line 4') naming the first field that is not."""
    for field in fields:
        if not is_number(field):
            raise error(f"{where}: non-numeric field '{field}'")
    values = [float(field) for field in fields]
    for field, value in zip(fields, values):
        if not math.isfinite(value):
            raise error(f"{where}: non-finite value '{field}'")
    return values
