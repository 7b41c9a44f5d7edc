"""ngspice decks through the sign-off header and netlist"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ModelError

# Lines of an ngspice log that make its results worthless. The kit's resistor model warns of
# vmax at every operating point, which is harmless here, and a failed meas ends in "failed!".
FAILURE = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|unable to find definition|no such vector|"
                     r"singular matrix|cannot open|^\s*doanalyses:|failed!\s*$", re.I | re.M)


@dataclass(frozen=True)
class Corner:
    """The corner that signoff hands to the bench through its environment."""

    name: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST") if not environment.get(key)]
        if missing:
            raise ModelError(f"the environment lacks {', '.join(missing)}; run the model through signoff")
        try:
            vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
        except ValueError:
            raise ModelError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
        paths = [Path(environment[key]) for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
        for path in paths:
            if not path.exists():
                raise ModelError(f"{path} does not exist")
        return cls(environment["SIGNOFF_CORNER"], vdd, temp, *paths)

    @property
    def kelvin(self):
        return self.temp + 273.15


def deck(title, corner, body):
    return f"* {title}\n\n.include {corner.header}\n.include {corner.netlist}\n\n{body.strip()}\n\n.end\n"


def run(corner, name, body, title):
    """Run one deck in the corner's folder and return its log. Any sign of failure raises."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck(title, corner, body))
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdout=stream,
                                  stderr=subprocess.STDOUT, check=False)
        except OSError as error:
            raise ModelError(f"can't start ngspice: {error}") from None
    text = log.read_text(errors="replace")
    failures = FAILURE.findall(text)
    if done.returncode != 0 or failures:
        line = next((line.strip() for line in text.splitlines() if FAILURE.search(line)), f"exit code {done.returncode}")
        raise ModelError(f"ngspice failed in {name}: {line}; see {log}")
    return text


def read_table(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by vector name, the scale as 'scale'."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"can't read {path}: {error}") from None
    if len(lines) < 2:
        raise ModelError(f"{path} holds no data")
    header, rows = lines[0], lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise ModelError(f"{path} has rows of another length than its {len(header)} names")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ModelError(f"{path} holds a line that is not numbers") from None
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds nan or inf")
    columns = {"scale": data[:, 0]}
    columns.update({name: data[:, index] for index, name in enumerate(header) if index > 0})
    absent = [name for name in names if name not in columns]
    if absent:
        raise ModelError(f"{path} has no vector {', '.join(absent)}")
    return {name: columns[name] for name in ["scale", *names]}


def read_spectrum(path, names=("onoise_spectrum",)):
    """A .noise result: frequency and the named densities, which must be positive on a rising grid."""
    table = read_table(path, list(names))
    frequency = table["scale"]
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError(f"{path} is not a noise sweep on a rising frequency grid")
    for name in names:
        if np.any(table[name] <= 0):
            raise ModelError(f"{path}: {name} is not positive everywhere")
    return table
