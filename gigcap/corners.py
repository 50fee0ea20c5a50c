import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "sar10.limits.toml"
KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("typ", "wcs", "bcs")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    cap: str
    res: str
    hbt: str
    temp: float
    vdda: float
    vddd: float


def load(path=LIMITS):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: not TOML ({error})") from None
    if table.get("kit") != KIT:
        raise CornerError(f"{path}: kit {table.get('kit')!r} is not {KIT}")
    found = []
    for entry in table.get("corner", []):
        name = entry.get("name", "?")
        try:
            corner = Corner(entry["name"], entry["process"], entry["cap"], entry["res"], entry["hbt"],
                            float(entry["temp"]), float(entry["vdd"]), float(entry["params"]["vddd"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {name} lacks {error}") from None
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {name} has process {corner.process!r}, not one of {', '.join(PROCESSES)}")
        for field in ("cap", "res", "hbt"):
            if getattr(corner, field) not in SPREADS:
                raise CornerError(f"{path}: corner {name} has {field} {getattr(corner, field)!r}, "
                                  f"not one of {', '.join(SPREADS)}")
        found.append(corner)
    if not found:
        raise CornerError(f"{path}: no corners")
    return found


def named(name, path=LIMITS):
    for corner in load(path):
        if corner.name == name:
            return corner
    raise CornerError(f"no corner {name!r} in {path}")
