import argparse
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from gigcap import spectable
from gigcap.views import pins as pin_table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sar10.toml"
REPORT = "build/signoff/sar10/report.json"
SIZING = "design/sar10.sizing.json"
COMMAND = "signoff run signoff/sar10.toml"
TYPICAL = "tt"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
# the words of spec/table.md for each state of a row
TABLE_STATES = {"met": "met", "missed": "unmet", "not measured": "not measured"}
ABSENT = "the row is not in the report"
STRETCH_NOTE = re.compile(r"stretch row (?P<name>\S+), (?P<state>met|missed|not measured): (?P<text>.*)")


class DatasheetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Line:
    row: spectable.Row
    state: str
    reason: str
    least: float | None
    typical: float | None
    greatest: float | None
    where: str


# inputs

def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no sign-off report") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: not a JSON report ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str) \
            or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path}: no verdict or checks")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict):
        raise DatasheetError(f"{path}: the run has no spec check")
    items, notes = spec.get("items"), spec.get("notes", [])
    if not isinstance(items, list) or not isinstance(notes, list) or not all(isinstance(note, str) for note in notes):
        raise DatasheetError(f"{path}: the spec check has no list of items and notes")
    for item in items:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) \
                or item.get("status") not in ("pass", "fail") or not isinstance(item.get("text", ""), str):
            raise DatasheetError(f"{path}: a spec item without a name and a pass or fail: {item!r}")
    return report


def read_table(path):
    """{about: state} of spec/table.md, with the state in the datasheet's words."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    lines = [line.strip() for line in text.splitlines() if line.strip()]

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}: not a table line: {line!r}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER or set(lines[1].replace("|", "")) - {"-"}:
        raise DatasheetError(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    states = {}
    for line in lines[2:]:
        found = cells(line)
        if len(found) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: {len(found)} columns in {line!r}")
        status = found[-1].removesuffix(" (stretch)")
        if status not in TABLE_STATES:
            raise DatasheetError(f"{path}: unknown status {found[-1]!r}")
        states.setdefault(found[0], []).append(TABLE_STATES[status])
    return states


# rows

def spread(row, values):
    """(least, typical, greatest, where) of a row's figures: over the samples with their mean as typical, or over
    the corners with the typical corner's figure."""
    samples = [value for value in values if value.sample is not None]
    corners = [value for value in values if value.sample is None]
    if samples and corners:
        raise DatasheetError(f"{row.name}: figures at corners and at samples")
    picked = samples or corners
    figures = [value.value for value in picked]
    if not figures:
        return None, None, None, ""

    # a figure taken on anything but the extracted layout says so
    netlists = sorted({value.netlist for value in picked} - {"layout"})
    drawn = f", {' and '.join(netlists)} netlist" if netlists else ""
    if samples:
        places = sorted({value.sample[0] for value in samples})
        return (min(figures), sum(figures) / len(figures), max(figures),
                f"{len(figures)} samples at {', '.join(places)}{drawn}")
    typical = [value.value for value in corners if value.where == TYPICAL]
    return (min(figures), typical[0] if len(typical) == 1 else None, max(figures),
            f"{len(figures)} corner{'s' if len(figures) > 1 else ''}{drawn}")


def judge(rows, report, values, table):
    """A line for every row, its state taken from the report and its figures from values.csv."""
    spec = report["checks"]["spec"]
    items = {item["name"]: item for item in spec["items"]}
    notes = {}
    for note in spec.get("notes", []):
        found = STRETCH_NOTE.fullmatch(note)
        if found:
            notes[found["name"]] = found
    by_row = {}
    for value in values:
        by_row.setdefault(value.row, []).append(value)
    known = {row.name for row in rows}
    strays = sorted(set(by_row) - known)
    if strays:
        raise DatasheetError(f"figures of rows that the configuration does not have: {', '.join(strays)}")

    found_lines = []
    for row in rows:
        least, typical, greatest, where = spread(row, by_row.get(row.name, []))
        measured = least is not None
        if row.stretch:
            note = notes.get(row.name)
            if note is None:
                state, why = "not measured", ABSENT
            else:
                state = TABLE_STATES[note["state"]]
                why = note["text"] if state == "not measured" else ""
        else:
            item = items.get(row.name)
            if item is None:
                state, why = "not measured", ABSENT
            elif item["status"] == "pass":
                state, why = "met", ""
            elif measured:
                state, why = "unmet", ""
            else:
                state, why = "not measured", item.get("text", "")
        if state != "not measured" and not measured:
            raise DatasheetError(f"{row.name}: {state} in the report but without a figure in values.csv")
        if state == "not measured" and measured:
            raise DatasheetError(f"{row.name}: figures in values.csv but not measured in the report")
        told = table.get(row.about)
        if told is not None and state not in told:
            raise DatasheetError(f"{row.name}: {state} in the report but {' or '.join(told)} in table.md")
        found_lines.append(Line(row, state, why, least, typical, greatest, where))
    return found_lines


# document

def figure(value):
    return "" if value is None else f"{value:.4g}"


def list_table(header, rows, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header] + rows:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return out + [""]


def reason(text):
    """signoff's reason for a row without a figure, in the datasheet's words."""
    found = re.fullmatch(r"there is no \[\[bench\]\] named (\S+) yet", text)
    if found:
        return f"the {found[1]} bench is not in the sign-off run"
    return text


def spec_rows(lines):
    rows = []
    for line in lines:
        state = line.state if not line.reason else f"{line.state}, {reason(line.reason)}"
        rows.append([line.row.about, line.row.limit, figure(line.least), figure(line.typical), figure(line.greatest),
                     line.row.unit, line.where, state])
    return rows


def sized(path):
    path = Path(path)
    try:
        sizing = json.loads(path.read_text())
        facts = {"clock_hz": float(sizing["clock_hz"]), "n_az": int(sizing["n_az"]),
                 "cycles": int(sizing["predictions"]["conversion_cycles"]),
                 "unit_w": float(sizing["cdac"]["unit"]["w"]), "unit_l": float(sizing["cdac"]["unit"]["l"]),
                 "unit_f": float(sizing["predictions"]["nodes"][TYPICAL]["unit_f"]),
                 "current_ua": float(sizing["predictions"]["average_current"]["total_ua"]),
                 "wakeup_us": float(sizing["predictions"]["wakeup_us"])}
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: not a usable sizing file ({error})") from None
    if not all(math.isfinite(value) and value > 0 for value in facts.values()):
        raise DatasheetError(f"{path}: a sizing figure is not positive: {facts}")
    return facts


def tree():
    """Commit of the work tree, and whether tracked files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"cannot read the commit with git ({error})") from None
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def document(lines, report, corners, facts, run):
    period_us = 1e6 / facts["clock_hz"]
    conversion_us = facts["cycles"] * period_us
    binding = [line for line in lines if not line.row.stretch]
    stretch = [line for line in lines if line.row.stretch]
    counts = {state: sum(line.state == state for line in binding) for state in ("met", "unmet", "not measured")}
    out = [
        ".. written by gigcap/datasheet.py (make datasheet) from the sign-off report, do not edit",
        "",
        "sar10 datasheet",
        "===============",
        "",
        "sar10 is a 10-bit charge-redistribution SAR converter on the 3.3 V devices of IHP SG13G2. The input is "
        "sampled on the bottom plates of a split capacitor array with a bridge capacitor, and an auto-zeroed "
        "comparator of three inverters compares the array's MSB node with its stored trip point. VDDA is the "
        "reference, so the result is ratiometric to the analog supply. The logic runs at VDDD and reaches the "
        "array through level shifters.",
        "",
        f"A rising edge of START begins a conversion of {facts['cycles']} clock cycles ({facts['n_az']} of them "
        f"auto-zero), which is {conversion_us:.1f} us at the sized clock of {facts['clock_hz'] / 1e3:g} kHz. EOC is "
        "asserted when D is valid, and D is held until the next conversion. PD acts without the clock: it turns "
        "the comparator off and clears EOC at once, while D is held. A START that is already high when PD is "
        "released starts exactly one conversion.",
        "",
        f"The unit capacitor is {facts['unit_w']:g} um by {facts['unit_l']:g} um ({facts['unit_f'] * 1e15:.0f} fF "
        f"at tt). The sizing predicts an average current of {facts['current_ua']:.2f} uA at tt and 0.8 kS/s, "
        f"and a first valid code {facts['wakeup_us']:g} us after PD is released. "
        "These two are predictions, not measurements.",
        "",
        "Pins",
        "----",
        "",
    ]
    out += list_table(["Pin", "Direction", "Level", "Function"],
                      [[pin.label, pin.direction, pin.level, pin.function] for pin in pin_table.PINS], [10, 10, 20, 60])
    out += [
        "Specification",
        "-------------",
        "",
        "Every row must hold at each corner below on the extracted netlists, and a row with samples at each "
        "mismatch sample. Min and max are taken over the corners or samples of the row. Typ is the figure at tt, "
        "or the mean over the samples.",
        "",
    ]
    out += list_table(["Corner", "MOS", "cap_cmim", "Temperature", "VDDA", "VDDD"],
                      [[corner["name"], corner.get("process", ""), corner.get("cap", ""),
                        f"{corner.get('temp', '')} C", f"{corner.get('vdd', '')} V",
                        f"{corner.get('params', {}).get('vddd', '')} V"] for corner in corners], [16, 8, 10, 14, 8, 8])
    out.append(f"{counts['met']} of the {len(binding)} binding rows are met, {counts['unmet']} unmet and "
               f"{counts['not measured']} not measured. A row that is not measured has no figure, and its state "
               "gives the reason.")
    out.append("")
    header = ["Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Where", "State"]
    widths = [30, 12, 8, 8, 8, 6, 12, 16]
    out += list_table(header, spec_rows(binding), widths)
    if stretch:
        out += ["Stretch rows", "------------", "",
                "These rows are goals beyond the specification and gate nothing.", ""]
        out += list_table(header, spec_rows(stretch), widths)
    not_run = report.get("not_run") or []
    out += [
        "Sign-off run",
        "------------",
        "",
        f"The figures are those of ``{run['command']}`` on {run['tree']}, whose report "
        f"({run['report']}) was written at {run['written']} by signoff {report.get('version', '(no version)')} "
        f"with the verdict {report['verdict']}."
        + (f" Checks not run: {', '.join(not_run)}." if not_run else ""),
        "",
    ]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet of the converter from a sign-off report")
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--sizing", default=SIZING)
    parser.add_argument("--command", default=COMMAND, help="the command that made the report")
    parser.add_argument("--tree", help="the commit the report was made on; default: the work tree's")
    parser.add_argument("--out", default="doc/datasheet.rst")
    args = parser.parse_args(argv)
    report_path = Path(args.report)
    try:
        report = read_report(report_path)
        spec_folder = report_path.parent / "spec"
        rows = spectable.read_rows(args.config)
        lines = judge(rows, report, spectable.read_values(spec_folder / "values.csv"),
                      read_table(spec_folder / "table.md"))
        facts = sized(args.sizing)
        corners = spectable.read_corners(args.config)
        written = datetime.fromtimestamp(report_path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        run = {"command": args.command, "tree": args.tree or tree(), "report": str(args.report), "written": written}
        text = document(lines, report, corners, facts, run)
    except (DatasheetError, spectable.SpecTableError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    states = [line.state for line in lines if not line.row.stretch]
    print(f"datasheet: {out}, {states.count('met')} rows met, {states.count('unmet')} unmet, "
          f"{states.count('not measured')} not measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
