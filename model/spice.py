"""ngspice runs for the lane and model scripts: the corner's header, one batch run, and its raw file.

Under `signoff`, a command bench gets the corner's model header in $SIGNOFF_HEADER and the listed
cells in $SIGNOFF_NETLIST; every deck written here includes both, so the figures are the
corner's and the configured cells'. Outside signoff there is no header, and the scripts stop.
"""

import os
import re
import subprocess
import resource
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class SimError(RuntimeError):
    """A simulation that failed or printed an error: the run has no figures."""


def signoff_env():
    """(header, netlist, run folder, corner) from signoff's environment, or SimError."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
               if not os.environ.get(name)]
    if missing:
        raise SimError("run under signoff (signoff sim signoff/ashwire.toml lane --corner typ): "
                       f"{', '.join(missing)} not set")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"])


def vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.2"))


# ngspice prints these where a run is worthless (the same kinds that signoff refuses).
_FATAL = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|"
                    r"^Undefined parameter|Unable to open input file|could not find a valid modelname|"
                    r"^Too (few|many) parameters for subcircuit", re.M)


def children_cpu():
    """CPU seconds of this process's finished child processes."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run(deck_text, folder, name):
    """Write folder/name.sp, run ngspice -b on it there, and return (log text, CPU seconds).

    Raises SimError on a non-zero exit or an error line in the log. No wall-clock limit: a deck's
    length is its own (a fixed analysis), and a run that hangs is stopped by signoff's time-out of
    the bench, which fails it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = done.stdout + done.stderr
    log.write_text(text)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    bad = [line.strip() for line in text.split("\n") if _FATAL.search(line)]
    if done.returncode != 0 or bad:
        raise SimError(f"ngspice failed on {deck} (exit {done.returncode}): {'; '.join(bad[:3]) or 'see its log'}; log {log}")
    return text, cpu


def read_raw(path):
    """{vector name in lower case: numpy array} of an ngspice raw file, binary or ASCII, real data."""
    data = Path(path).read_bytes()
    names, points, kind, at = [], 0, "", 0
    lines = iter(data.split(b"\n"))
    offset = 0
    for raw in lines:
        offset += len(raw) + 1
        line = raw.decode(errors="replace")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:"):
            if "complex" in line:
                raise SimError(f"{path}: complex data is not read here")
        elif line.startswith("Variables:"):
            for _ in range(count):
                raw = next(lines)
                offset += len(raw) + 1
                names.append(raw.decode().split()[1].lower())
        elif line.startswith("Binary:"):
            kind = "binary"
            break
        elif line.startswith("Values:"):
            kind = "ascii"
            break
    if not names or not kind:
        raise SimError(f"{path} is not an ngspice raw file")
    if kind == "binary":
        values = np.frombuffer(data[offset:offset + 8 * points * len(names)], dtype="<f8")
        if values.size != points * len(names):
            raise SimError(f"{path} is cut off: {values.size} of {points * len(names)} values")
        values = values.reshape(points, len(names))
    else:
        numbers = [float(word) for line in data[offset:].decode().split("\n") for word in line.split()[-1:] if word]
        values = np.array(numbers).reshape(points, len(names))
    return {name: values[:, i].copy() for i, name in enumerate(names)}
