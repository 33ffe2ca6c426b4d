"""ngspice sessions of a command bench"""

import os
import subprocess
import sys


class SessionError(RuntimeError):
    """An ngspice session that failed or did not report its end."""


def run_decks(folder, decks, at_once, name):
    """Run ngspice on each deck in folder, at_once sessions at a time.

    Each deck's log goes beside it with the suffix .log. Every deck runs
    even when an earlier one fails, and SessionError then names every
    failed log. Each session's CPU time comes from the kernel's account of
    the child, since ngspice's own rusage line gives elapsed time.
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
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        handle.close()
        if process.returncode != 0:
            failed.append(f"{log_path} (exit {process.returncode})")
        else:
            print(f"{name}: {log_path.name} done, {usage.ru_utime + usage.ru_stime:.1f} s of CPU, "
                  f"{elapsed_seconds(log_path):.1f} s elapsed", file=sys.stderr, flush=True)
    if failed:
        raise SessionError(f"ngspice failed, see {', '.join(failed)}")


def elapsed_seconds(log_path):
    """Return the elapsed time in seconds of the last rusage report in an ngspice log.

    'rusage totalcputime' prints the process's elapsed time, under the label
    'Total elapsed time', and a log without it is a session that did not end.
    """
    seconds = None
    for line in log_path.read_text(encoding="ascii", errors="replace").splitlines():
        if line.startswith("Total elapsed time"):
            seconds = float(line.split("=")[1].split()[0])
    if seconds is None:
        raise SessionError(f"{log_path}: no rusage line")
    return seconds
