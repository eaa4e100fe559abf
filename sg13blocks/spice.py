"""Batch ngspice runs"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import kit

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Lines of ngspice's output that mean the run can't be trusted
FATAL = re.compile(r"^(?:Error|.*\berror\b:|.*\berrors? occurred|.*Fatal|.*singular matrix"
                   r"|.*Timestep too small|.*no convergence|.*could not find a valid)", re.IGNORECASE)


THREADS = "set num_threads=1"


class SpiceError(RuntimeError):
    """An ngspice run that failed or printed nothing usable."""


def one_thread(text):
    """True when the deck's control block holds the one-thread setting."""
    inside = False
    for line in text.splitlines():
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside and word == THREADS:
            return True
    return False


def run_deck(text, folder, name="deck"):
    """Run one deck in its own folder beside the kit's .spiceinit and return stdout."""
    # ngspice 45 starts several threads per run unless told, which oversubscribes
    # the cores when runs go in parallel
    if not one_thread(text):
        raise SpiceError(f"deck {name} has no '{THREADS}' in its control block")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(text)

    env = dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1")
    command = ["ngspice", "-b", deck.name]
    print(f"run: {' '.join(command)} in {folder}", flush=True)
    try:
        result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FATAL.match(line.strip())]
    if result.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit status {result.returncode}"
        raise SpiceError(f"ngspice failed on {deck}: {reason}")
    return result.stdout


def values(stdout, prefix):
    """Parse every 'PREFIX key=value ...' line into a list of dicts."""
    rows = []
    for line in stdout.splitlines():
        if not line.startswith(prefix + " "):
            continue
        row = {}
        for field in line[len(prefix):].split():
            key, sep, value = field.partition("=")
            if not sep:
                raise SpiceError(f"unparsed field {field!r} in line {line!r}")
            if re.fullmatch(NUMBER, value):
                row[key] = float(value)
            else:
                row[key] = value
        rows.append(row)
    if not rows:
        raise SpiceError(f"ngspice printed no '{prefix}' line")
    return rows

