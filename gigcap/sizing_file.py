import json
import math
from pathlib import Path

KIT = "ihp-sg13g2"
HV_MIN_L = 0.45

# cap_cmim limits from the kit's DRC deck (MIM.a width, MIM.f area)
CMIM_MIN_SIDE = 1.14
CMIM_MIN_AREA = 1.30

COMPARATOR_DEVICES = {
    "mp1": "pmos", "mn1": "nmos", "mph1": "pmos", "mnf1": "nmos", "mpz1": "pmos", "mnc1": "nmos",
    "mp2": "pmos", "mn2": "nmos", "mph2": "pmos", "mnf2": "nmos", "mpz2": "pmos", "mnc2": "nmos",
    "mni2": "nmos", "mp3": "pmos", "mn3": "nmos",
}
COMPARATOR_CAPACITORS = ("cc",)
CDAC_SWITCHES = {"msb_hold": "pmos", "lsb_reset": "nmos"}
BITS = ("b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "termination")
RAMPS = {"gate_rise": "pmos", "gate_fall": "nmos", "pull_down": "pmos", "settle": "pmos"}
SWITCH_LOGIC = {
    "track_n": "nmos", "track_p": "pmos", "gate_n": "nmos", "gate_bar_p": "pmos", "sense_n": "nmos",
    "sense_p": "pmos", "enable_n": "nmos", "enable_p": "pmos", "enable_out_n": "nmos", "enable_out_p": "pmos",
    "settle_n": "nmos", "settled_n": "nmos", "settled_p": "pmos", "release_n": "nmos", "release_p": "pmos",
    "up_gate_n": "nmos", "up_gate_p": "pmos", "down_gate_n": "nmos", "down_gate_p": "pmos",
}
SHIFTER_DEVICES = {"inv_n": "nmos", "inv_p": "pmos", "in_n": "nmos", "latch_p": "pmos", "latch_n": "nmos",
                   "out_n": "nmos", "out_p": "pmos"}


class SizingError(Exception):
    pass


def load(path, parts=("comparator",)):
    """The sizing file, with the sections of each part checked: the comparator, the cdac or both."""
    path = Path(path)
    try:
        sizing = json.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"{path}: cannot read the sizing file ({error.strerror})") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SizingError(f"{path}: not valid JSON ({error})") from None

    def fail(message):
        raise SizingError(f"{path}: {message}")

    def section(parent, key, where):
        value = parent.get(key) if isinstance(parent, dict) else None
        if not isinstance(value, dict):
            fail(f"{where}{key} is missing or not an object")
        return value

    def number(record, key, where, whole=False):
        value = record.get(key)
        if value is None:
            fail(f"{where} has no {key}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(f"{where} {key} = {value!r} is not a number")
        if value <= 0:
            fail(f"{where} {key} = {value} is not positive")
        if whole and value != int(value):
            fail(f"{where} {key} = {value} is not a whole number")
        return value

    if not isinstance(sizing, dict):
        fail("the top level is not an object")
    if sizing.get("kit") != KIT:
        fail(f"kit is {sizing.get('kit')!r}, only {KIT!r} is supported")

    def cmim(record, where):
        width, length = number(record, "w", where), number(record, "l", where)
        if min(width, length) < CMIM_MIN_SIDE:
            fail(f"{where} w and l must each be at least {CMIM_MIN_SIDE} um for cap_cmim")
        if width * length < CMIM_MIN_AREA:
            fail(f"{where} area {width * length:.3g} um2 is below the cap_cmim minimum of {CMIM_MIN_AREA} um2")

    def mos(record, where, kind):
        if record.get("kind") != kind:
            fail(f"{where} kind is {record.get('kind')!r}, expected {kind!r}")
        number(record, "w", where)
        number(record, "ng", where, whole=True)
        if number(record, "l", where) < HV_MIN_L:
            fail(f"{where} l = {record['l']} um is below the sg13_hv minimum of {HV_MIN_L} um")

    if "cdac" in parts:
        cdac = section(sizing, "cdac", "")
        for name in ("unit", "bridge"):
            cmim(section(cdac, name, "cdac."), f"cdac.{name}")
        switches = section(sizing, "switches", "")
        for name, kind in CDAC_SWITCHES.items():
            mos(section(switches, name, "switches."), f"switches.{name}", kind)
    if "switches" in parts:
        switches = section(sizing, "switches", "")
        gates = section(switches, "input_gates", "switches.")
        drivers = section(switches, "drivers", "switches.")
        for bit in BITS:
            gate = section(gates, bit, "switches.input_gates.")
            mos({**gate, "kind": "nmos"}, f"switches.input_gates.{bit}", "nmos")
            driver = section(drivers, bit, "switches.drivers.")
            mos(section(driver, "pull_up", f"switches.drivers.{bit}."), f"switches.drivers.{bit}.pull_up", "pmos")
            mos(section(driver, "pull_down", f"switches.drivers.{bit}."), f"switches.drivers.{bit}.pull_down",
                "nmos")
        ramps = section(switches, "ramps", "switches.")
        for name, kind in RAMPS.items():
            ramp = section(ramps, name, "switches.ramps.")
            mos(section(ramp, "device", f"switches.ramps.{name}."), f"switches.ramps.{name}.device", kind)
            cmim(section(ramp, "cap", f"switches.ramps.{name}."), f"switches.ramps.{name}.cap")
        logic = section(switches, "logic", "switches.")
        for name, kind in SWITCH_LOGIC.items():
            mos(section(logic, name, "switches.logic."), f"switches.logic.{name}", kind)
    if "levelshift" in parts:
        shifter = section(sizing, "levelshift", "")
        devices = section(shifter, "devices", "levelshift.")
        for name, kind in SHIFTER_DEVICES.items():
            mos(section(devices, name, "levelshift.devices."), f"levelshift.devices.{name}", kind)
        cmim(section(section(shifter, "capacitors", "levelshift."), "preset", "levelshift.capacitors."),
             "levelshift.capacitors.preset")
    if "comparator" not in parts:
        return sizing

    comparator = section(sizing, "comparator", "")
    devices = section(comparator, "devices", "comparator.")
    capacitors = section(comparator, "capacitors", "comparator.")

    # devices
    for name in devices.keys() - COMPARATOR_DEVICES.keys():
        fail(f"comparator.devices.{name} is not a device of the comparator")
    for name, kind in COMPARATOR_DEVICES.items():
        mos(section(devices, name, "comparator.devices."), f"comparator.devices.{name}", kind)

    # capacitors
    for name in capacitors.keys() - set(COMPARATOR_CAPACITORS):
        fail(f"comparator.capacitors.{name} is not a capacitor of the comparator")
    for name in COMPARATOR_CAPACITORS:
        cmim(section(capacitors, name, "comparator.capacitors."), f"comparator.capacitors.{name}")

    return sizing
