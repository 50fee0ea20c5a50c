import sys
from decimal import Decimal

import hdl21 as h
import ihp_hdl21
from ihp_hdl21.pdk_data import IhpCapParams, IhpMosHvParams
from ihp_hdl21.primitives.primitives import CAP_CMIM, HV_NMOS, HV_PMOS

from gigcap.generators import cards
from gigcap.sizing_file import COMPARATOR_DEVICES

PORTS = ("IN", "OUT", "AZN", "EN", "ENN", "VDDA", "VDDD", "VSS")
NETS = ("out1", "in2", "out2", "sp1", "sn1", "sp2", "sn2")

# drain, gate, source, bulk
TRANSISTORS = {
    "mp1": ("out1", "IN", "sp1", "VDDA"),
    "mn1": ("out1", "IN", "sn1", "VSS"),
    "mph1": ("sp1", "ENN", "VDDA", "VDDA"),
    "mnf1": ("sn1", "EN", "VSS", "VSS"),
    "mpz1": ("out1", "AZN", "IN", "VDDA"),
    "mnc1": ("out1", "ENN", "VSS", "VSS"),
    "mp2": ("out2", "in2", "sp2", "VDDA"),
    "mn2": ("out2", "in2", "sn2", "VSS"),
    "mph2": ("sp2", "ENN", "VDDA", "VDDA"),
    "mnf2": ("sn2", "EN", "VSS", "VSS"),
    "mpz2": ("out2", "AZN", "in2", "VDDA"),
    "mnc2": ("out2", "ENN", "VSS", "VSS"),
    "mni2": ("in2", "ENN", "VSS", "VSS"),
    "mp3": ("OUT", "out2", "VDDD", "VDDD"),
    "mn3": ("OUT", "out2", "VSS", "VSS"),
}

# top plate, bottom plate
CAPACITORS = {"cc": ("in2", "out1")}


def microns(value):
    text = repr(float(value)).removesuffix(".0")
    return h.Prefixed(number=Decimal(text), prefix=h.Prefix.MICRO)


def build(sizing):
    devices = sizing["comparator"]["devices"]
    capacitors = sizing["comparator"]["capacitors"]
    module = h.Module(name="comparator")
    for name in PORTS:
        setattr(module, name, h.Port())
    for name in NETS:
        setattr(module, name, h.Signal())

    for name, (drain, gate, source, bulk) in TRANSISTORS.items():
        size = devices[name]
        device = HV_PMOS if COMPARATOR_DEVICES[name] == "pmos" else HV_NMOS
        params = IhpMosHvParams(w=microns(size["w"]), l=microns(size["l"]), ng=int(size["ng"]))
        nets = [getattr(module, net) for net in (drain, gate, source, bulk)]
        setattr(module, name, device(params)(d=nets[0], g=nets[1], s=nets[2], b=nets[3]))

    for name, (top, bottom) in CAPACITORS.items():
        size = capacitors[name]
        params = IhpCapParams(w=microns(size["w"]), l=microns(size["l"]))
        setattr(module, name, CAP_CMIM(params)(p=getattr(module, top), n=getattr(module, bottom)))

    ihp_hdl21.compile(module)
    return module


def main(argv=None):
    return cards.main(argv, "comparator", build, ("comparator",))


if __name__ == "__main__":
    sys.exit(main())
