import math
import os
import re
import subprocess
from pathlib import Path

from gigcap.corners import KIT

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s+\S+=.*)?\s*$")
ERROR = re.compile(r"(?im)^[ \t]*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|is not a valid|undefined parameter|could not find a valid modelname|"
                   r"is not available or has zero length")


class SimulationError(RuntimeError):
    pass


def models(corner):
    folder = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / "models"
    # the kit's diode corners exist for tt, ss and ff only, and the mixed corners take tt as signoff does
    diode = corner.process if corner.process in ("tt", "ss", "ff") else "tt"
    return [f".lib {folder}/cornerMOShv.lib mos_{corner.process}",
            f".lib {folder}/cornerMOSlv.lib mos_{corner.process}",
            f".lib {folder}/cornerCAP.lib cap_{corner.cap}",
            f".lib {folder}/cornerRES.lib res_{corner.res}",
            f".lib {folder}/cornerHBT.lib hbt_{corner.hbt}",
            f".lib {folder}/cornerDIO.lib dio_{diode}"]


def joined_lines(text):
    """Lines of a SPICE text with continuation lines joined to the line before."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def deck_body(path):
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def spiceinit(folder):
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(body, corner, folder, netlists=(), params=None, timeout=None, may_fail=(), seed=None, libraries=None):
    """Run a deck body at a corner in its own folder and return every 'name = number' it printed. A run that
    passes timeout (s) fails; the sizing path sets none, so that no figure depends on the machine's speed.
    libraries replaces the kit's model lines of the corner, for a deck that needs only some of them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    parameters = {"vdd": corner.vdda, "vddd": corner.vddd, **(params or {})}
    # parameters go last, as signoff puts them, so that they win over a deck's own defaults
    # a seed goes in as an option, because rndseed in .spiceinit does not repeat the agauss draws of the kit
    lines = [f"* gigcap run at {corner.name}", *([] if seed is None else [f".options seed={int(seed)}"]),
             *(models(corner) if libraries is None else libraries),
             f".temp {corner.temp:g}",
             *(f'.include "{Path(path).resolve()}"' for path in netlists), body,
             *(f".param {name}={value:g}" for name, value in parameters.items()), ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {timeout} s in {folder}") from None
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    return parse(log, done.returncode, folder, may_fail)


def parse(log, returncode=0, where="ngspice", may_fail=()):
    """Every 'name = number' line. A measure named in may_fail may fail, and then keeps the value it was given before.
    A name printed twice fails, because the figure would depend on which of the two lines is read."""
    if returncode != 0:
        last = [line.strip() for line in log.splitlines() if ERROR.search(line)][-2:]
        raise SimulationError(f"{where}: ngspice exited with {returncode}" + (f" ({'; '.join(last)})" if last else ""))
    allowed = re.compile(rf"(?i)\bmeasure\s+({'|'.join(map(re.escape, may_fail))})\b") if may_fail else None
    for match in ERROR.finditer(log):
        start = log.rfind("\n", 0, match.start()) + 1
        line = log[start:].split("\n", 1)[0].strip()
        if not (allowed and allowed.search(line)):
            raise SimulationError(f"{where}: {line}")
    values = {}
    for line in log.splitlines():
        if match := VALUE.match(line):
            try:
                number = float(match[2])
            except ValueError:
                continue
            if not math.isfinite(number):
                raise SimulationError(f"{where}: {match[1]} is {match[2]}")
            name = match[1].lower()
            if name in values:
                raise SimulationError(f"{where}: {name} is printed twice")
            values[name] = number
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"ngspice printed no {', '.join(missing)}")
    return [values[name] for name in names]
