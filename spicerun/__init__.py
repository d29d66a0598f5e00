"""One way to run ngspice from the command benches, and to read what it printed."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

# Lines of an ngspice log that void the run
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"no such command|unable to open|could not open|cannot open|can't find|unknown model|failed to load|"
                     r"undefined parameter|too (few|many) parameters|source stepping failed",
                     re.IGNORECASE)

# An operating point may meet these on its way and still converge by the next rung of ngspice's
# ladder (gmin stepping, then source stepping). They void the run unless a later line says that
# a stepping completed. A failed source stepping ends the ladder in a transient operating point,
# which leaves latches metastable, so it always voids the run.
RECOVERABLE = re.compile(r"singular matrix|gmin stepping failed", re.IGNORECASE)
RECOVERED = re.compile(r"stepping completed", re.IGNORECASE)

CPU_LINE = "ngspice CPU time (seconds)"

SINGLE_THREAD = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}


class SpiceError(Exception):
    pass


def failures(text):
    """The lines of a log that void its run, in order."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        if FAILURE.search(line):
            found.append(line.strip())
        elif RECOVERABLE.search(line) and not any(RECOVERED.search(later) for later in lines[index + 1:]):
            found.append(line.strip())
    return found


def run(folder, deck_name, log_name, deck_text=None):
    """Run one deck in batch mode on one thread in the folder, and return its log.

    The log and stderr go to separate files (stem.err beside the log), because ngspice's notes on
    stderr can land inside a buffered stdout line. A non-zero exit or a failure line in either
    raises SpiceError."""
    folder = Path(folder)
    if deck_text is not None:
        (folder / deck_name).write_text(deck_text)
    log, errors = folder / log_name, folder / (Path(log_name).stem + ".err")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out, open(errors, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=os.environ | SINGLE_THREAD, stdout=out,
                              stderr=err, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")

    # ngspice's CPU time, for python3 -m spicerun.cpu
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    with open(log, "a") as out:
        out.write(f"\n{CPU_LINE} = {seconds:.2f}\n")
    found = failures(text + "\n" + errors.read_text(errors="replace"))
    if done.returncode or found:
        raise SpiceError(f"ngspice failed on {deck_name} (exit {done.returncode}): {found[:2]}; see {log}")
    return text


def printed(text, name, count=1):
    """The values that ngspice printed as 'name = value', in order, exactly count of them.

    A plot's prefix (ac1.name) is allowed, since print shows one for a vector of another plot."""
    found = re.findall(rf"(?m)^\s*(?:\w+\.)?{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != count:
        raise SpiceError(f"the log shows {len(found)} values of {name}, not {count}")
    try:
        values = [float(value) for value in found]
    except ValueError:
        raise SpiceError(f"{name} = {found} is not a number") from None
    if not all(map(math.isfinite, values)):
        raise SpiceError(f"{name} = {values}")
    return values


def value(text, name):
    """The one value that ngspice printed under a name."""
    return printed(text, name)[0]
