import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .kit import KIT, pdk_root, spiceinit_text

ERROR = re.compile(r"\berror\b", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice loads the kit's OSDI models only from a .spiceinit in the working
    # folder or in HOME. Every run folder gets its own copy, so a run that was
    # not prepared fails instead of silently picking up one from HOME.
    text = spiceinit_text().rstrip("\n") + "\n\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(text)
    return folder


def run(folder, deck, figures, *, timeout):
    folder = Path(folder)
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError("ngspice not found on PATH")

    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root().parent), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(
            [program, "-b", str(deck)],
            cwd=folder,
            env=env,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as stopped:
        # keep what ngspice wrote before it was stopped; the streams may come back as bytes
        partial = "".join(text if isinstance(text, str) else text.decode(errors="replace") for text in (stopped.stdout, stopped.stderr) if text)
        log = folder / f"{Path(deck).name}.log"
        log.write_text(partial + f"\n[stopped: timed out after {timeout} s]\n")
        raise SpiceError(f"ngspice on {deck} timed out after {timeout} s; its output so far is in {log}") from None

    # exit status and error lines
    output = done.stdout + done.stderr
    (folder / f"{Path(deck).name}.log").write_text(output)
    lines = output.splitlines()
    errors = [line.strip() for line in lines if ERROR.search(line)]
    if done.returncode != 0 or errors:
        first = errors[0] if errors else "no error line"
        tail = "\n".join(lines[-20:])
        raise SpiceError(f"ngspice on {deck} failed (exit {done.returncode}): {first}\n{tail}")

    # name = number lines, the last one wins
    printed = {}
    for line in lines:
        name, equals, rest = line.partition("=")
        if equals and rest.split():
            printed[name.strip().lower()] = rest.split()[0]

    values = {}
    for figure in figures:
        text = printed.get(figure.lower())
        if text is None:
            raise SpiceError(f"ngspice on {deck} printed no value for {figure}")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SpiceError(f"ngspice on {deck} printed {figure} = {text!r}, not a number")
        values[figure] = value
    return values


def wrdata_lines(name, vectors):
    """Control lines that write vectors to a file, one scale column and a header of vector names."""
    return ["set wr_singlescale", "set wr_vecnames", "set numdgt=10", f"wrdata {name} {' '.join(vectors)}"]


def read_wrdata(path, names, error=SpiceError):
    """Columns of a file written by wrdata_lines, checked against names (the scale first); any fault raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file, so ngspice wrote no data")
    lines = path.read_text(errors="replace").splitlines()
    if not any(line.strip() for line in lines):
        raise error(f"{path}: empty")
    if [name.lower() for name in lines[0].split()] != [name.lower() for name in names]:
        raise error(f"{path}: columns {lines[0].split()}, expected {list(names)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise error(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path}:{number}: unread line {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: value not finite")
        rows.append(values)
    if len(rows) < 2:
        raise error(f"{path}: {len(rows)} data lines")
    return np.array(rows).T


def simulate(folder, text, figures, *, timeout, deck="deck.cir"):
    folder = prepare(folder)
    (folder / deck).write_text(text)
    return run(folder, deck, figures, timeout=timeout)
