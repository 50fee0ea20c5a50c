import argparse
import csv
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from gigcap import corners, ngspice

ROOT = Path(__file__).resolve().parent.parent
DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
LENGTHS = (0.45, 0.6, 1.0, 2.0, 4.0, 6.0, 8.0, 10.0)
WIDTH = 10.0
VDS = 1.65
VGS_TOP = 3.3
STEP = 0.01
FLICKER_HZ = 1e3
GM_ID_POINT = 10.0
VGS_POINT = 1.45
BIAS_TOLERANCE = 1e-6

OUTPUTS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "sid", "sfl", "lp_ef", "sfledge", "lp_efedge",
           "sqrtsfw", "sqrtsff", "vgs", "vds", "vsb", "vdss")
COLUMNS = ("l_um", "vgs_v", "id_a", "gm_s", "gds_s", "cgg_f", "cgsol_f", "cgdol_f", "sid_a2_hz", "sfl_a2_hz", "ef",
           "sfl_1k_a2_hz", "sqrtsfw_v_rthz", "sqrtsff_v_rthz", "id_per_w_a_um", "gm_id_per_v", "gm_gds", "ft_hz",
           "ft_overlap_hz", "vn_white_v_rthz", "vn_flicker_1k_v_rthz", "vdss_v")
FIGURES = ("vgs_v", "gm_id_per_v", "id_per_w_a_um", "gm_gds", "ft_hz", "ft_overlap_hz", "vn_white_v_rthz",
           "vn_flicker_1k_v_rthz")
POSITIVE = ("id_a", "gm_s", "gds_s", "cgg_f", "sid_a2_hz", "sfl_1k_a2_hz", "vdss_v")

# the pmos is mirrored about ground, with its source and bulk at 0 and the swept source giving vsg
DECK = """* sg13_hv {kind} at vds {vds:g} V and vbs 0, w {width:g} um
{sources}
{instances}
.control
{saves}
dc vgs 0 {top:g} {step:g}
set wr_singlescale
set wr_vecnames
{writes}
.endc
"""
SOURCES = {"nmos": "vgs g 0 0\nvds d 0 {vds:g}", "pmos": "vgs 0 g 0\nvds 0 d {vds:g}"}


class GmidError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    device: str
    corner: str
    lengths: tuple
    columns: dict


def steps():
    return round(VGS_TOP / STEP) + 1


def internal(device, index):
    return f"@n.xm{index}.n{device}"


def vectors(device, index):
    return [f"{internal(device, index)}[{name}]" for name in OUTPUTS]


def deck(kind, lengths):
    device = DEVICES[kind]
    instances = [f"xm{index} d g 0 0 {device} w={WIDTH:g}u l={length:g}u ng=1" for index, length in enumerate(lengths)]
    saves = [f"save {' '.join(vectors(device, index))}" for index in range(len(lengths))]
    writes = [f"wrdata sweep_{index}.txt {' '.join(vectors(device, index))}" for index in range(len(lengths))]
    return DECK.format(kind=kind, vds=VDS, width=WIDTH, sources=SOURCES[kind].format(vds=VDS),
                       instances="\n".join(instances), saves="\n".join(saves), top=VGS_TOP, step=STEP,
                       writes="\n".join(writes))


def numbers(fields, count, where):
    """One row of a sweep file or a table, every field a finite number."""
    if len(fields) != count:
        raise GmidError(f"{where}: {len(fields)} fields, not {count}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise GmidError(f"{where}: not a number in {' '.join(fields)!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise GmidError(f"{where}: a value is not finite")
    return values


def read_sweep(path, device, index):
    """The outputs of one instance from a wrdata file, each a vector over the swept vgs."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise GmidError(f"{path}: ngspice wrote no sweep") from None
    expected = ["v-sweep", *vectors(device, index)]
    if not lines or lines[0].split() != expected:
        raise GmidError(f"{path}: header is not {' '.join(expected)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        rows.append(numbers(line.split(), len(expected), f"{path}:{number}"))
    if len(rows) != steps():
        raise GmidError(f"{path}: {len(rows)} points, not {steps()}")
    data = np.array(rows)
    sweep = data[:, 0]
    if np.max(np.abs(sweep - STEP * np.arange(steps()))) > BIAS_TOLERANCE:
        raise GmidError(f"{path}: the swept voltage is not 0 to {VGS_TOP:g} V in {STEP:g} V steps")
    return sweep, dict(zip(OUTPUTS, data[:, 1:].T))


def tabulate(length, sweep, outputs, where="sweep"):
    """Table columns of one length from the model outputs. The reported bias must be the applied one, which
    also catches a pmos whose signs are not mirrored."""
    if np.max(np.abs(outputs["vgs"] - sweep)) > BIAS_TOLERANCE:
        raise GmidError(f"{where}: the model's vgs is not the swept voltage")
    if np.max(np.abs(outputs["vds"] - VDS)) > BIAS_TOLERANCE or np.max(np.abs(outputs["vsb"])) > BIAS_TOLERANCE:
        raise GmidError(f"{where}: the model's vds or vsb is not the applied bias")

    # flicker at 1 kHz from the slope ef, because the kit's pmos has ef 1.152 and the model's sqrtsff
    # assumes a slope of exactly 1
    sfl_1k = outputs["sfl"] / FLICKER_HZ ** outputs["lp_ef"] + outputs["sfledge"] / FLICKER_HZ ** outputs["lp_efedge"]
    gm = outputs["gm"]
    columns = {"l_um": np.full(len(sweep), length), "vgs_v": sweep, "id_a": outputs["ids"], "gm_s": gm,
               "gds_s": outputs["gds"], "cgg_f": outputs["cgg"], "cgsol_f": outputs["cgsol"],
               "cgdol_f": outputs["cgdol"], "sid_a2_hz": outputs["sid"], "sfl_a2_hz": outputs["sfl"],
               "ef": outputs["lp_ef"], "sfl_1k_a2_hz": sfl_1k, "sqrtsfw_v_rthz": outputs["sqrtsfw"],
               "sqrtsff_v_rthz": outputs["sqrtsff"], "vdss_v": outputs["vdss"]}
    for name in POSITIVE:
        if not np.all(columns[name] > 0):
            raise GmidError(f"{where}: {name} is not positive at every point of L {length:g} um")
    derive(columns)
    return columns


def derive(columns):
    gm = columns["gm_s"]
    columns["id_per_w_a_um"] = columns["id_a"] / WIDTH
    columns["gm_id_per_v"] = gm / columns["id_a"]
    columns["gm_gds"] = gm / columns["gds_s"]
    columns["ft_hz"] = gm / (2 * math.pi * columns["cgg_f"])
    columns["ft_overlap_hz"] = gm / (2 * math.pi * (columns["cgg_f"] + columns["cgsol_f"] + columns["cgdol_f"]))
    columns["vn_white_v_rthz"] = np.sqrt(columns["sid_a2_hz"]) / gm
    columns["vn_flicker_1k_v_rthz"] = np.sqrt(columns["sfl_1k_a2_hz"]) / gm
    return columns


def sweep(kind, corner, folder, lengths=LENGTHS):
    folder = Path(folder)
    device = DEVICES[kind]
    ngspice.run(deck(kind, lengths), corner, folder)
    columns = {}
    for index, length in enumerate(lengths):
        vgs, outputs = read_sweep(folder / f"sweep_{index}.txt", device, index)
        columns[length] = tabulate(length, vgs, outputs, f"{folder} L {length:g} um")
    return Table(device, corner.name, tuple(sorted(lengths)), columns)


# tables on disk

def file_name(device, corner_name):
    kind = next(kind for kind, name in DEVICES.items() if name == device)
    return f"gmid_{kind}_{corner_name}.csv"


def write_table(table, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for length in table.lengths:
            block = table.columns[length]
            for row in zip(*(block[name] for name in COLUMNS)):
                writer.writerow([f"{value:.10g}" for value in row])


def read_table(path, device, corner_name):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise GmidError(f"{path}: no such table") from None
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header is None or tuple(header) != COLUMNS:
        raise GmidError(f"{path}: header is not {','.join(COLUMNS)}")
    blocks = {}
    for number, row in enumerate(reader, 2):
        values = numbers(row, len(COLUMNS), f"{path}:{number}")
        blocks.setdefault(values[0], []).append(values)
    if not blocks:
        raise GmidError(f"{path}: no rows")
    columns = {}
    for length, rows in blocks.items():
        data = dict(zip(COLUMNS, np.array(rows).T))
        if len(rows) < 2 or not np.all(np.diff(data["vgs_v"]) > 0):
            raise GmidError(f"{path}: vgs does not rise through the rows of L {length:g} um")
        for name in FIGURES[1:]:
            if not np.all(data[name] > 0):
                raise GmidError(f"{path}: {name} is not positive at every point of L {length:g} um")
        columns[length] = data
    return Table(device, corner_name, tuple(sorted(blocks)), columns)


def read_tables(folder):
    """Every table that gmid.json names, keyed by (device, corner)."""
    summary_path = Path(folder) / "gmid.json"
    try:
        summary = json.loads(summary_path.read_text())
    except FileNotFoundError:
        raise GmidError(f"{summary_path}: no summary") from None
    except json.JSONDecodeError as error:
        raise GmidError(f"{summary_path}: not JSON ({error})") from None
    tables = {}
    try:
        for entry in summary["tables"]:
            table = read_table(Path(folder) / entry["file"], entry["device"], entry["corner"])
            if not np.allclose(table.lengths, sorted(entry["lengths_um"]), rtol=1e-9, atol=0):
                raise GmidError(f"{entry['file']}: lengths are not those of the summary")
            tables[entry["device"], entry["corner"]] = table
    except (KeyError, TypeError) as error:
        raise GmidError(f"{summary_path}: a table entry lacks {error}") from None
    return tables


# lookup

def along(block, fraction, low, high):
    """Figures a fraction of the way from row low to row high: vgs linearly, the positive figures in log."""
    result = {"vgs_v": float(block["vgs_v"][low] + fraction * (block["vgs_v"][high] - block["vgs_v"][low]))}
    for name in FIGURES[1:]:
        start, end = math.log(block[name][low]), math.log(block[name][high])
        result[name] = math.exp(start + fraction * (end - start))
    return result


def branch(ratio):
    """First row of the falling branch of gm/ID, which runs from its peak to the top of the sweep."""
    start = len(ratio) - 1
    while start > 0 and ratio[start - 1] > ratio[start]:
        start -= 1
    return start


def at_length(block, length, gm_id=None, vgs=None):
    if vgs is not None:
        axis = block["vgs_v"]
        if not axis[0] <= vgs <= axis[-1]:
            raise GmidError(f"vgs {vgs:g} V is outside {axis[0]:g} to {axis[-1]:g} V at L {length:g} um")
        high = min(max(int(np.searchsorted(axis, vgs)), 1), len(axis) - 1)
        low = high - 1
        return along(block, (vgs - axis[low]) / (axis[high] - axis[low]), low, high)

    # below its peak gm/ID rises a little with vgs, so a gm/ID target is met on the falling branch alone
    ratio = block["gm_id_per_v"]
    start = branch(ratio)
    if not ratio[-1] <= gm_id <= ratio[start]:
        raise GmidError(f"gm/ID {gm_id:g} /V is outside {ratio[-1]:.4g} to {ratio[start]:.4g} /V at L {length:g} um")
    # the fraction goes in log of gm/ID, as the figures do, so that the gm/ID returned is the target
    for low in range(start, len(ratio) - 1):
        if ratio[low] >= gm_id >= ratio[low + 1]:
            return along(block, math.log(ratio[low] / gm_id) / math.log(ratio[low] / ratio[low + 1]), low, low + 1)
    raise GmidError(f"gm/ID {gm_id:g} /V not bracketed at L {length:g} um")


def lookup(tables, device, corner_name, length, gm_id=None, vgs=None):
    """Figures of a device at a corner and length, at a gm/ID (1/V) or a vgs (V). Between tabulated lengths
    every figure goes linearly in log L, and the positive ones in log of their value."""
    if device not in DEVICES.values():
        raise GmidError(f"unknown device {device!r}")
    if (gm_id is None) == (vgs is None):
        raise GmidError("give exactly one of gm_id and vgs")
    target = gm_id if gm_id is not None else vgs
    if not math.isfinite(target):
        raise GmidError(f"target {target!r} is not a number")
    try:
        table = tables[device, corner_name]
    except KeyError:
        raise GmidError(f"no {device} table at corner {corner_name!r}") from None
    lengths = sorted(table.lengths)
    if not lengths[0] <= length <= lengths[-1]:
        raise GmidError(f"L {length:g} um is outside the table, {lengths[0]:g} to {lengths[-1]:g} um")
    for tabulated in lengths:
        if math.isclose(length, tabulated, rel_tol=1e-9):
            return at_length(table.columns[tabulated], tabulated, gm_id, vgs)
    high = int(np.searchsorted(lengths, length))
    short, long = lengths[high - 1], lengths[high]
    first = at_length(table.columns[short], short, gm_id, vgs)
    second = at_length(table.columns[long], long, gm_id, vgs)
    fraction = math.log(length / short) / math.log(long / short)
    result = {"vgs_v": first["vgs_v"] + fraction * (second["vgs_v"] - first["vgs_v"])}
    for name in FIGURES[1:]:
        result[name] = math.exp(math.log(first[name]) + fraction * (math.log(second[name]) - math.log(first[name])))
    return result


# summary and plots

def summary(tables):
    entries = []
    for (device, corner_name), table in tables.items():
        points = {}
        for length in table.lengths:
            points[f"{length:g}"] = {
                "gm_id_10": rounded(lookup(tables, device, corner_name, length, gm_id=GM_ID_POINT)),
                "vgs_1v45": rounded(lookup(tables, device, corner_name, length, vgs=VGS_POINT))}
        entries.append({"device": device, "corner": corner_name, "file": file_name(device, corner_name),
                        "lengths_um": list(table.lengths), "points": points})
    return {"generator": "written by gigcap/gmid.py (make fit), do not edit", "kit": corners.KIT,
            "width_um": WIDTH, "vds_v": VDS, "vbs_v": 0.0, "vgs_step_v": STEP, "vgs_top_v": VGS_TOP,
            "flicker_hz": FLICKER_HZ, "tables": entries}


def rounded(values):
    return {name: float(f"{value:.6g}") for name, value in values.items()}


def plot_device(table, path):
    figure, axes = plt.subplots(1, 3, figsize=(15, 4.5))
    for length in table.lengths:
        block = table.columns[length]
        label = f"L {length:g} um"
        axes[0].semilogx(block["id_per_w_a_um"], block["gm_id_per_v"], label=label)
        start = branch(block["gm_id_per_v"])
        axes[1].semilogy(block["gm_id_per_v"][start:], block["gm_gds"][start:], label=label)
        axes[2].semilogy(block["gm_id_per_v"][start:], block["ft_hz"][start:], label=label)
    axes[0].set_xlabel("ID/W (A/um)")
    axes[0].set_ylabel("gm/ID (1/V)")
    for axis, name in zip(axes[1:], ("gm/gds", "fT = gm/(2 pi cgg) (Hz)")):
        axis.set_xlabel("gm/ID (1/V), from its peak up in VGS")
        axis.set_ylabel(name)
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=8)
    figure.suptitle(f"{table.device} at {table.corner}, W {WIDTH:g} um, |VDS| {VDS:g} V, VBS 0")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def plot_corners(tables, path):
    figure, axes = plt.subplots(1, 2, figsize=(11, 4.5))
    for axis, device in zip(axes, DEVICES.values()):
        for (entry_device, corner_name), table in tables.items():
            if entry_device != device:
                continue
            ratio = [lookup(tables, device, corner_name, length, vgs=VGS_POINT)["gm_id_per_v"]
                     for length in table.lengths]
            axis.semilogx(table.lengths, ratio, marker="o", label=corner_name)
        axis.set_xlabel("L (um)")
        axis.set_ylabel(f"gm/ID at |VGS| {VGS_POINT:g} V (1/V)")
        axis.set_title(device)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def line(tables, device, corner_name):
    table = tables[device, corner_name]
    first, last = table.lengths[0], table.lengths[-1]
    low = lookup(tables, device, corner_name, first, vgs=VGS_POINT)
    high = lookup(tables, device, corner_name, last, vgs=VGS_POINT)
    peak = max(float(np.max(block["gm_id_per_v"])) for block in table.columns.values())
    return (f"{table.device} {table.corner}: at |VGS| {VGS_POINT:g} V gm/ID {low['gm_id_per_v']:.3g} /V "
            f"(L {first:g} um) to {high['gm_id_per_v']:.3g} /V (L {last:g} um), peak gm/ID {peak:.3g} /V")


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of sg13_hv_nmos and sg13_hv_pmos at every corner")
    parser.add_argument("--out", default=str(ROOT / "build" / "fit"))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(kind, corner) for kind in DEVICES for corner in corners.load()]

    # one run folder a device and corner
    def run(job):
        kind, corner = job
        return sweep(kind, corner, out / "gmid" / f"{kind}_{corner.name}", LENGTHS)

    with ThreadPoolExecutor(args.workers) as pool:
        done = list(pool.map(run, jobs))
    tables = {(table.device, table.corner): table for table in done}

    for (device, corner_name), table in tables.items():
        write_table(table, out / file_name(device, corner_name))
    (out / "gmid.json").write_text(json.dumps(summary(tables), indent=2) + "\n")

    for kind, device in DEVICES.items():
        plot_device(tables[device, "tt"], out / f"gmid_{kind}_tt.png")
    plot_corners(tables, out / "gmid_corners.png")
    for device, corner_name in tables:
        print(line(tables, device, corner_name))


if __name__ == "__main__":
    sys.exit(main())
