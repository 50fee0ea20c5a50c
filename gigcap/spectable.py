import csv
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"(?P<corner>\S+) sample (?P<index>[1-9]\d*)")


class SpecTableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    about: str
    stretch: bool = False
    samples: int = 0

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def margin(self, value):
        """Distance to the nearer limit, negative past it."""
        margins = [value - self.low] if self.low is not None else []
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f"at least {self.low:g}" if self.low is not None else f"at most {self.high:g}"


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def sample(self):
        """(corner, index) of a mismatch sample, or None for a corner."""
        found = SAMPLE.fullmatch(self.where)
        return None if found is None else (found["corner"], int(found["index"]))


def _load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SpecTableError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecTableError(f"{path}: not TOML ({error})") from None


def _number(entry, key, where):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecTableError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def _tables(config, root):
    config = Path(config)
    top = _load(config)
    includes = top.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    return [(Path(root) / name, _load(Path(root) / name)) for name in includes] + [(config, top)]


def read_corners(config, root=ROOT):
    """[[corner]] entries of a configuration and its includes, as dictionaries."""
    corners = [entry for _, table in _tables(config, root) for entry in table.get("corner", [])]
    if not all(isinstance(entry, dict) and isinstance(entry.get("name"), str) for entry in corners):
        raise SpecTableError(f"{config}: a corner without a name")
    return corners


def read_rows(config, root=ROOT):
    """Every [[spec]] row of a signoff configuration and the files that it includes, the included rows first.
    Include paths are taken from root, as signoff takes them."""
    rows = []
    for path, table in _tables(config, root):
        for entry in table.get("spec", []):
            where = f"{path} row {entry.get('name')!r}"
            if not isinstance(entry.get("name"), str) or not isinstance(entry.get("figure"), str):
                raise SpecTableError(f"{where}: a row needs a name and a figure")
            low, high = _number(entry, "min", where), _number(entry, "max", where)
            if low is None and high is None:
                raise SpecTableError(f"{where}: a row needs a min or a max")
            samples = entry.get("samples", 0)
            if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
                raise SpecTableError(f"{where}: samples = {samples!r} is not a whole number")
            rows.append(Row(entry["name"], entry["figure"], low, high, str(entry.get("unit", "")),
                            str(entry.get("about", entry["name"])), bool(entry.get("stretch", False)), samples))
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise SpecTableError(f"{config}: a row name is used twice")
    return rows


def read_values(path):
    """Every figure of spec/values.csv as written by signoff run or signoff sim."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            table = list(csv.reader(handle))
    except OSError as error:
        raise SpecTableError(f"{path}: cannot read ({error.strerror})") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise SpecTableError(f"{path}: not a CSV file ({error})") from None
    if not table or table[0] != VALUES_HEADER:
        raise SpecTableError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, line in enumerate(table[1:], start=2):
        if len(line) != len(VALUES_HEADER) or not line[0] or not line[1]:
            raise SpecTableError(f"{path} line {number}: not a row, where, value, unit and netlist: {line}")
        try:
            value = float(line[2])
        except ValueError:
            raise SpecTableError(f"{path} line {number}: value {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise SpecTableError(f"{path} line {number}: value {line[2]!r} is not finite")
        values.append(Value(line[0], line[1], value, line[3], line[4]))
    seen = set()
    for value in values:
        if (value.row, value.where) in seen:
            raise SpecTableError(f"{path}: {value.row} at {value.where} is given twice")
        seen.add((value.row, value.where))
    return values
