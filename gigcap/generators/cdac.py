import sys

import hdl21 as h
import ihp_hdl21
from ihp_hdl21.pdk_data import IhpCapParams, IhpMosHvParams
from ihp_hdl21.primitives.primitives import CAP_CMIM, HV_NMOS, HV_PMOS

from gigcap.generators import cards
from gigcap.generators.comparator import microns

# bottom plates of bits 9 to 5 sit on the MSB node, bits 4 to 0 and the termination on the LSB node
UNITS = {"P9": 16, "P8": 8, "P7": 4, "P6": 2, "P5": 1, "P4": 16, "P3": 8, "P2": 4, "P1": 2, "P0": 1, "PT": 1}
MSB_PLATES = ("P9", "P8", "P7", "P6", "P5")
PORTS = ("MSB", "LSB", *UNITS, "MSBINITN", "LSBINIT", "VDDA", "VSS")

# dummy units: the ring round the 8 by 8 matrix, the spare cell inside it, and one bridge-sized dummy on each
# side of the bridge
RING_DUMMIES = 36
SPARE_DUMMIES = 1
BRIDGE_DUMMIES = 2


def build(sizing):
    unit = sizing["cdac"]["unit"]
    bridge = sizing["cdac"]["bridge"]
    switches = sizing["switches"]
    module = h.Module(name="cdac")
    for name in PORTS:
        setattr(module, name, h.Port())

    def cap(name, size, top, bottom):
        params = IhpCapParams(w=microns(size["w"]), l=microns(size["l"]))
        setattr(module, name, CAP_CMIM(params)(p=getattr(module, top), n=getattr(module, bottom)))

    # units, top plate first
    for plate, count in UNITS.items():
        node = "MSB" if plate in MSB_PLATES else "LSB"
        for index in range(count):
            cap(f"c{plate.lower()}_{index}", unit, node, plate)

    # the bridge's bottom plate is on the LSB node, whose parasitic the bridge equation takes in
    cap("cbridge", bridge, "MSB", "LSB")

    for index in range(RING_DUMMIES):
        cap(f"cdummy_{index}", unit, "VSS", "VSS")
    for index in range(SPARE_DUMMIES):
        cap(f"cspare_{index}", unit, "VSS", "VSS")
    for index in range(BRIDGE_DUMMIES):
        cap(f"cbridge_dummy_{index}", bridge, "VSS", "VSS")

    # node switches
    hold, reset = switches["msb_hold"], switches["lsb_reset"]
    setattr(module, "mmsb_init", HV_PMOS(IhpMosHvParams(w=microns(hold["w"]), l=microns(hold["l"]), ng=int(hold["ng"])))(
        d=module.MSB, g=module.MSBINITN, s=module.VDDA, b=module.VDDA))
    setattr(module, "mlsb_init", HV_NMOS(IhpMosHvParams(w=microns(reset["w"]), l=microns(reset["l"]), ng=int(reset["ng"])))(
        d=module.LSB, g=module.LSBINIT, s=module.VSS, b=module.VSS))

    ihp_hdl21.compile(module)
    return module


def main(argv=None):
    return cards.main(argv, "cdac", build, ("cdac",))


if __name__ == "__main__":
    sys.exit(main())
