import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gigcap import ngspice

# The gates of the input switches and the pull-down of every plate driver turn on through a long device charging a
# cap_cmim, so that the plates move no faster than the linear turn-on that make size found for the MSB peak and the
# LSB dip. The full swing C VDDA / I_sat at the fastest corner is that turn-on; the gates of the driven devices add
# to the capacitor.
RAMP_MARGIN = 1.0
RAMPS = {
    "gate_rise": {"kind": "pmos", "w": 0.3, "l": 10.0},
    "gate_fall": {"kind": "nmos", "w": 0.3, "l": 20.0},
    "pull_down": {"kind": "pmos", "w": 0.3, "l": 10.0},
    "settle": {"kind": "pmos", "w": 0.3, "l": 10.0},
}
CAP_GRID_UM = 0.5
CAP_MAX_UM = 30.0
LENGTH_UM = 0.45
WIDTH_GRID_UM = 0.5
FINGER_MAX_UM = 10.0
# A trial bit's plate must settle to 0.1 LSB of a full-scale step within this, so that the comparator keeps nearly
# all of the low phase of CLK. Bit 9's pull-up is then far stronger than the ramped pull-downs of the other plates,
# so it holds its plate while they fall (design review DR28).
PULL_UP_SETTLED_S = 50e-9
PULL_UP_STEP_LSB = 10 * 1024
# The other plates leave VIN only once bit 9's plate has settled, so that none of them floats while bit 9 rises
# from a low input and the floating MSB node lifts it. The settle ramp crosses half of VDDA after twice the pull-up's
# settling time at the fastest corner, so its full swing is twice that again.
SETTLE_SWINGS = 4.0

# shared track logic and the gates of each bit's driver, fixed sizes
LOGIC = {
    "track_n": ("nmos", 0.5), "track_p": ("pmos", 1.0),
    "gate_n": ("nmos", 2.0), "gate_bar_p": ("pmos", 4.0),
    # a weak pull-up keeps the sense of the gate line low, so the drivers wait for the gate to be near VSS
    "sense_n": ("nmos", 1.0), "sense_p": ("pmos", 0.3),
    "enable_n": ("nmos", 1.0), "enable_p": ("pmos", 1.0),
    "enable_out_n": ("nmos", 1.0), "enable_out_p": ("pmos", 2.0),
    "settle_n": ("nmos", 1.0), "settled_n": ("nmos", 0.5), "settled_p": ("pmos", 1.0),
    "release_n": ("nmos", 0.5), "release_p": ("pmos", 1.0),
    "up_gate_n": ("nmos", 0.5), "up_gate_p": ("pmos", 0.5),
    "down_gate_n": ("nmos", 0.5), "down_gate_p": ("pmos", 0.5),
}

# level shifter, one per control line: an inverter at VDDD, two input devices, a full latch at VDDA whose pmos
# must yield to the input devices at the lowest VDDD, and an output inverter on each side that is used. The VDDA
# side is long, because the minimum lengths leaked 1.6 nA in all at ff_bcs_hot against the 1 nA bound. The
# inverters at VDDD sit together at one end of the layout, so the farthest drives about 0.1 pF of wiring.
SHIFTER = {
    "inv_n": ("nmos", 1.5, LENGTH_UM), "inv_p": ("pmos", 3.0, LENGTH_UM),
    "in_n": ("nmos", 2.0, 1.0),
    "latch_p": ("pmos", 0.3, 4.0), "latch_n": ("nmos", 0.3, 2.0),
    "out_n": ("nmos", 0.3, 1.0), "out_p": ("pmos", 0.5, 1.0),
}
# cap_cmim that set the safe state of comp_en, msb_hold and lsb_reset while VDDA comes up without VDDD
PRESET_SIDE_UM = 2.0

SATURATION_DECK = """* saturation current of a long sg13_hv device with its gate and drain across VDDA
vdda vdda 0 {{vdd}}
vmeter meter 0 0
{device}
.control
op
let isat_ua = abs(i(vmeter))*1e6
print isat_ua
.endc
"""


class DriverError(ValueError):
    pass


def up(value, grid):
    return round(math.ceil(value / grid - 1e-9) * grid, 6)


def mos(kind, width, length=LENGTH_UM):
    width = up(width, 0.01)
    return {"kind": kind, "w": width, "l": length, "ng": max(1, math.ceil(width / FINGER_MAX_UM - 1e-9))}


def saturation_current(corner, folder, device):
    """Saturation current (A) of a ramp device at a corner, gate and drain across VDDA."""
    size = f"w={device['w']:g}u l={device['l']:g}u ng=1"
    if device["kind"] == "pmos":
        card = f"xd meter 0 vdda vdda sg13_hv_pmos {size}"
    elif device["kind"] == "nmos":
        card = f"xd vdda vdda meter 0 sg13_hv_nmos {size}"
    else:
        raise DriverError(f"ramp device kind {device['kind']!r} is neither nmos nor pmos")
    values = ngspice.run(SATURATION_DECK.format(device=card), corner, Path(folder) / f"isat_{device['kind']}_"
                         f"{device['l']:g}_{corner.name}")
    current = ngspice.need(values, "isat_ua")[0] * 1e-6
    if not current > 0:
        raise DriverError(f"{corner.name}: ramp device conducts {current:g} A")
    return current


def ramp_cap_side(current, vdda, turn_on_s, densities, margin=RAMP_MARGIN):
    """Side (um) of the square cap_cmim whose full swing C VDDA / current takes margin times the turn-on. densities
    is (fF/um2, fF/um) at the corner of that current."""
    area, edge = densities
    needed_ff = margin * turn_on_s * current / vdda * 1e15
    # area s2 + 4 edge s = needed
    side = (-4 * edge + math.sqrt(16 * edge * edge + 4 * area * needed_ff)) / (2 * area)
    side = up(side, CAP_GRID_UM)
    if side > CAP_MAX_UM:
        raise DriverError(f"a ramp of {turn_on_s * 1e9:.0f} ns needs a {side:g} um cap_cmim, above {CAP_MAX_UM:g} um")
    return side


def ramp_time(side, current, vdda, densities):
    """Full swing of a ramp (s): the cap_cmim of side times VDDA over the device's current."""
    area, edge = densities
    return (area * side * side + 4 * edge * side) * 1e-15 * vdda / current


def driver_sizes(gates, resistance, unit):
    """Pull-up and pull-down of every plate driver. A pull-up settles its plate within PULL_UP_SETTLED_S at the
    corner of the largest R C. A pull-down is as wide as the input gate, which the end-of-conversion run of make
    size took as the driver turning on over the same ramp."""
    time_constant = PULL_UP_SETTLED_S / math.log(PULL_UP_STEP_LSB)
    drivers = {}
    for name, gate in gates.items():
        units = gate["units"]
        product = max(resistance[corner]["pmos_ohm_10um"] * units * unit[corner] for corner in resistance)
        width = up(10.0 * product / time_constant, WIDTH_GRID_UM)
        drivers[name] = {"units": units, "pull_up": mos("pmos", max(width, WIDTH_GRID_UM)),
                         "pull_down": mos("nmos", gate["w"])}
    return drivers


def size(every, folder, turn_on_ns, densities, workers):
    """Ramp devices and their capacitors, with the hand estimate of every ramp at every corner."""
    ramps, estimates = {}, {corner.name: {} for corner in every}
    with ThreadPoolExecutor(workers) as pool:
        for name, device in RAMPS.items():
            turn_on = SETTLE_SWINGS * PULL_UP_SETTLED_S if name == "settle" else turn_on_ns * 1e-9
            currents = dict(zip([corner.name for corner in every],
                                pool.map(lambda corner: saturation_current(corner, folder, device), every)))
            side = max(ramp_cap_side(currents[corner.name], corner.vdda, turn_on, densities[corner.name])
                       for corner in every)
            ramps[name] = {"device": mos(device["kind"], device["w"], device["l"]), "cap": {"w": side, "l": side}}
            for corner in every:
                estimates[corner.name][f"{name}_ns"] = ramp_time(side, currents[corner.name], corner.vdda,
                                                                 densities[corner.name]) * 1e9
                estimates[corner.name][f"{name}_isat_ua"] = currents[corner.name] * 1e6
    return ramps, estimates


def logic():
    return {name: mos(kind, width) for name, (kind, width) in LOGIC.items()}


def shifter():
    return {"devices": {name: mos(kind, width, length) for name, (kind, width, length) in SHIFTER.items()},
            "capacitors": {"preset": {"w": PRESET_SIDE_UM, "l": PRESET_SIDE_UM}}}
