from dataclasses import dataclass

BITS = 10


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    level: str
    function: str
    width: int = 1

    def names(self):
        """Port names in netlist order, a bus from its highest bit down (D9 ... D0)."""
        if self.width == 1:
            return [self.name]
        return [f"{self.name}{bit}" for bit in range(self.width - 1, -1, -1)]

    @property
    def label(self):
        return self.name if self.width == 1 else f"{self.name}[{self.width - 1}:0]"


# the converter's pins, in the order of the sar10 subcircuit
PINS = (
    Pin("VIN", "input", "0 to VDDA",
        "analog input, from a low-impedance source or a capacitor at the pin through the first trial edge"),
    Pin("CLK", "input", "VDDD", "conversion clock, low time 45 % to 55 % of the period"),
    Pin("START", "input", "VDDD",
        "a rising edge starts a conversion, and a level that is already high when PD is released starts exactly one"),
    Pin("PD", "input", "VDDD", "power-down, active high, must be high while the supplies come up"),
    Pin("D", "output", "VDDD", "result, held until the next conversion", BITS),
    Pin("EOC", "output", "VDDD", "asserted when D is valid"),
    Pin("VDDA", "supply", "3.3 V", "analog supply and reference"),
    Pin("VDDD", "supply", "1.2 V (1.08 V to 1.32 V)", "logic supply, must come up with VDDA"),
    Pin("VSS", "ground", "0 V", "common ground"),
)

def ports(pins=PINS):
    """Every port name in subcircuit order."""
    return [name for pin in pins for name in pin.names()]


def analog(pin):
    """True for the pins that carry a voltage rather than a logic level: VIN and the supplies."""
    return pin.name == "VIN" or pin.direction in ("supply", "ground")
