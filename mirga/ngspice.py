# ==============================================================================
# ngspice.py
# Batch ngspice runs with their logs checked
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

RUN_MINUTES = 30

ERROR_LINE = re.compile(
    r"(?im)^[ \t]*(error|fatal)\b(?![ \t]*=).*$"
    r"|^.*(error:|aborted|timestep too small|singular matrix|no such vector|no such command|undefined parameter"
    r"|unable to (open|find)|could not find|unknown subckt|too (few|many) parameters|is not a valid).*$")
ANALYSIS_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")


class SimulationError(RuntimeError):
    """A run that leaves no trustworthy result."""


def log_errors(text):
    return [match.group(0).strip() for match in ERROR_LINE.finditer(text)]


def run(folder, name, text, outputs, analyses=None, temp=None, minutes=RUN_MINUTES):
    """Write name.sp in folder, run it, check its logs and return the output paths.

    outputs are file names that the deck must write. analyses, if given, is the
    number of analyses the log must show, each at temp when temp is given.
    """
    folder = Path(folder)
    deck_path, log_path, error_path = (folder / f"{name}{suffix}" for suffix in (".sp", ".log", ".err"))
    deck_path.write_text(text)
    paths = [folder / output for output in outputs]
    for path in paths:
        path.unlink(missing_ok=True)

    # Notes on stderr can land inside a stdout line, so the two go to separate files
    try:
        with open(log_path, "w") as log, open(error_path, "w") as error_log:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                  stderr=error_log, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran over {minutes:g} minutes on {deck_path}") from None
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None

    # Log checks
    log_text = log_path.read_text(errors="replace")
    if errors := log_errors(log_text) + log_errors(error_path.read_text(errors="replace")):
        raise SimulationError(f"ngspice reported errors in {log_path}: " + " | ".join(errors[:3]))
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with code {done.returncode}, see {log_path}")
    if analyses is not None:
        temperatures = [float(value) for value in ANALYSIS_LINE.findall(log_text)]
        if len(temperatures) != analyses:
            raise SimulationError(f"{log_path} shows {len(temperatures)} analyses, expected {analyses}")
        if temp is not None and any(abs(value - temp) > 0.01 for value in temperatures):
            raise SimulationError(f"{log_path} shows analyses at {sorted(set(temperatures))} C, expected {temp:g} C")
    if missing := [path.name for path in paths if not path.is_file()]:
        raise SimulationError(f"ngspice wrote no {', '.join(missing)}, see {log_path}")
    return paths


def bench_environment():
    """Run folder, header text, netlist, supply and temperature that signoff gives a command bench."""
    def value(name):
        text = os.environ.get(name, "").strip()
        if not text:
            raise SimulationError(f"{name} is not set")
        return text

    folder = Path(value("SIGNOFF_DIR")).resolve()
    header = Path(value("SIGNOFF_HEADER")).read_text()
    netlist = Path(value("SIGNOFF_NETLIST"))
    if not netlist.read_text().strip():
        raise SimulationError(f"the netlist {netlist} is empty")
    return folder, header, netlist, float(value("SIGNOFF_VDD")), float(value("SIGNOFF_TEMP"))
