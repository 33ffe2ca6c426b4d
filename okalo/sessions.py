"""ngspice sessions of a command bench"""

import subprocess
import sys


class SessionError(RuntimeError):
    """An ngspice session that failed or reported no CPU time."""


def run_decks(folder, decks, at_once, name):
    """Run ngspice on each deck in folder, at_once sessions at a time.

    Each deck's log goes beside it with the suffix .log. Every deck runs
    even when an earlier one fails, and SessionError then names every
    failed log.
    """
    failed = []
    pending = list(decks)
    running = []
    while pending or running:
        while pending and len(running) < at_once:
            deck = pending.pop(0)
            log_path = folder / deck.replace(".spice", ".log")
            handle = open(log_path, "w", encoding="ascii", errors="replace")
            running.append((log_path, handle, subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                                               stderr=subprocess.STDOUT)))
        log_path, handle, process = running.pop(0)
        process.wait()
        handle.close()
        if process.returncode != 0:
            failed.append(f"{log_path} (exit {process.returncode})")
        else:
            print(f"{name}: {log_path.name} done, {cpu_seconds(log_path):.1f} s of CPU", file=sys.stderr, flush=True)
    if failed:
        raise SessionError(f"ngspice failed, see {', '.join(failed)}")


def cpu_seconds(log_path):
    """Return the CPU time in seconds of the last rusage report in an ngspice log."""
    seconds = None
    for line in log_path.read_text(encoding="ascii", errors="replace").splitlines():
        if line.startswith("Total elapsed time"):
            seconds = float(line.split("=")[1].split()[0])
    if seconds is None:
        raise SessionError(f"{log_path}: no rusage line")
    return seconds
