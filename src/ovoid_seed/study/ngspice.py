# ==============================================================================
# ngspice.py : ngspice runner, corner names and measure parsing
# ==============================================================================
"""One ngspice run in its own folder, one thread, and its printed figures."""

from __future__ import annotations

import os
import re
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
_CORNER = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d{2,3})C_(\d)v(\d{2})$")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# one thread a run; the kit's models are read in ngspice's HSPICE-compatible mode
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class SimulationError(RuntimeError):
    """ngspice failed, or a figure it should print is missing or garbled."""


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    temp:    float
    vdd:     float


def corner(name: str) -> Corner:
    """A corner from its name of the form PROCESS_TEMPC_VvMV, such as ss_n40C_1v60."""
    match = _CORNER.match(name)
    if not match:
        raise ValueError(f"corner {name!r} is not of the form PROCESS_TEMPC_VvMV with a process of {PROCESSES}")
    process, minus, temp, volts, millivolts = match.groups()
    return Corner(name, process, -float(temp) if minus else float(temp), float(f"{volts}.{millivolts}"))


def cores() -> int:
    """Cores this process may run on, which a CI runner may hold below the machine's count."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1


def model_library() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's model library cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SimulationError(f"model library {path} does not exist")
    return path


# the parts of a .lib section that FETs need: switches, parameters and FET models, and
# the discrete corner models that hold special_nfet_01v8 of the kit's standard cells
_FET_FILES = re.compile(r"continuous/(parameters_(fet|res|cap)_\w+|models_global|models_fet)\.spice$")
_DISCRETE_FILES = re.compile(r"corners/\w+\.spice$")


def fet_models(process: str, mismatch: bool, discrete: bool = False) -> str:
    """The FET part of a section of the kit's combined library, as .param and .include lines.

    The section (tt, or tt_mm with mismatch) is read from sky130.lib.spice, and
    its switches and the includes of FET parameters and FET models are kept. The bipolar, diode, resistor, capacitor and special
    cell includes are left out: the cells here hold FETs and capacitors only,
    and loading them takes seconds a run, which a Monte Carlo session pays at
    every draw. The discrete corner models come only with discrete, since they
    slow every draw of a Monte Carlo session too.
    """
    library = model_library()
    section = process + ("_mm" if mismatch else "")
    text = library.read_text()
    block = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$", text, re.M | re.S)
    if not block:
        raise SimulationError(f"{library} has no section {section}")
    kept = []
    for line in block.group(1).splitlines():
        if line.lower().startswith(".param"):
            kept.append(line)
        elif line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            if _FET_FILES.search(name) or (discrete and _DISCRETE_FILES.search(name)):
                kept.append(f".include {library.parent / name}")
    if not any("models_fet" in line for line in kept):
        raise SimulationError(f"section {section} of {library} includes no FET models")
    return "\n".join(kept) + "\n"


_CPU: dict[str, float] = {}
_CPU_LOCK = threading.Lock()


def run(deck: str, folder: Path, kind: str = "other") -> str:
    """Runs a deck in batch mode in its own folder and returns what ngspice printed.

    The CPU seconds of the run are added to those of its kind.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    # stdout and stderr go to files of their own, so that a warning never splits a printed line
    printed, errors = folder / "ngspice.log", folder / "ngspice.err"
    with printed.open("w") as output, errors.open("w") as error:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output, stderr=error,
                                   env={**os.environ, "OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(process.pid, 0)
    with _CPU_LOCK:
        _CPU[kind] = _CPU.get(kind, 0.0) + usage.ru_utime + usage.ru_stime
    code = process.returncode = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise SimulationError(f"ngspice exited with {code} in {folder}")
    return printed.read_text()


def cpu_seconds() -> dict[str, float]:
    """CPU seconds of the ngspice runs of this process so far, by kind."""
    with _CPU_LOCK:
        return dict(_CPU)


def measure(text: str, name: str) -> float:
    """The value that ngspice printed as 'name = value'; a missing or garbled one fails."""
    lines = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not lines:
        raise SimulationError(f"ngspice printed no value for {name}")
    if len(lines) > 1:
        raise SimulationError(f"ngspice printed {name} {len(lines)} times")
    if not re.fullmatch(_NUMBER, lines[0]):
        raise SimulationError(f"ngspice printed {name} = {lines[0]!r}, which is not a number")
    return float(lines[0])
