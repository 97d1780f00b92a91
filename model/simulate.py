"""Runs the model's decks in ngspice and reads the figures they print."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_][\w.:-]*) = (\S+)$")
INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
ERROR = re.compile(r"^\s*(Error|ERROR)\b", re.MULTILINE)


class SimulationFailed(Exception):
    pass


def parse_figures(text):
    """Every "name = number" line of an ngspice log, as floats.

    A name printed twice with different values, or a value that is not a number, fails:
    either would leave the model reading a figure it cannot trust.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SimulationFailed(f"{name} printed as {value!r}, not a number") from None
        if name in figures and figures[name] != number:
            raise SimulationFailed(f"{name} printed twice, {figures[name]} and {number}")
        figures[name] = number
    return figures


def require(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationFailed(f"{deck}: no {', '.join(missing[:5])}"
                               + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    bad = [name for name in names if figures[name] != figures[name]]
    if bad:
        raise SimulationFailed(f"{deck}: {', '.join(bad)} is not a number")
    return [figures[name] for name in names]


def expand(path, depth=0):
    """The deck's lines, with each .include of a project file put in its place, so that the
    project's own includes may use $ROOT too."""
    if depth > 8:
        raise SimulationFailed(f"{path}: includes nest too deep")
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationFailed(f"cannot read {path}: {error}") from None
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        match = INCLUDE.match(line)
        if match and Path(match.group(1)).is_relative_to(ROOT):
            lines += expand(match.group(1), depth + 1)
        else:
            lines.append(line)
    return lines


class Simulator:
    """The corner that signoff gives: its header of models and options, its netlist of the
    listed cells, and a run folder."""

    def __init__(self, header, netlist, folder, timeout=1200):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder).resolve()
        self.timeout = timeout
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationFailed(f"missing {path}")

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationFailed(f"{', '.join(missing)} not set; run through signoff")
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])

    def run(self, deck, name, replace=None):
        """Runs DECK (a path under the project) with the corner's header and cells, and
        returns the figures it printed and its log."""
        lines = expand(ROOT / deck)
        for old, new in (replace or {}).items():
            if not any(old in line for line in lines):
                raise SimulationFailed(f"{name}: {old} is not in {deck}")
            lines = [line.replace(old, str(new)) for line in lines]
        text = "\n".join([lines[0], f'.include "{self.header}"', f'.include "{self.netlist}"']
                         + lines[1:]) + "\n"
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True,
                                    text=True, timeout=self.timeout)
        except subprocess.TimeoutExpired:
            raise SimulationFailed(f"{name}: ngspice ran past {self.timeout} s") from None
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0 or ERROR.search(log):
            tail = "\n".join(log.splitlines()[-15:])
            raise SimulationFailed(f"{name}: ngspice failed (exit {result.returncode})\n{tail}")
        return parse_figures(result.stdout), log
