import os
import sys

# klayout runs this file with its own Python, which does not see the repository
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from gigcap.layout import rows  # noqa: E402
from gigcap.layout.rows import Stage  # noqa: E402

LINES = ["comp_en", "az", "msb_hold", "lsb_reset", "track"] + [f"plate{bit}" for bit in range(9, -1, -1)]
OUTPUTS = ["EN", "ENN", "AZN", "MSBINITN", "LSBINIT", "TRACK"] + [f"PLATE{bit}" for bit in range(9, -1, -1)]

# output inverters: mout takes its gate from xn and sits left, next to the xn devices, moutb from xp on the right
DRIVERS = {"comp_en": ("mout", "moutb"), "az": ("moutb",), "msb_hold": ("moutb",)}
PRESET = ("comp_en", "msb_hold", "lsb_reset")

# The VDDD inverters share one stage, because VDDD and VDDA straps cannot interleave. It sits at the right end,
# where every input pin lands under its own shifter (a pin goes to the first stage that its net reaches).
INVERTERS = Stage(pmos=[f"minv_p_{line}" for line in LINES], nmos=[f"minv_n_{line}" for line in LINES])


def shifter(line):
    drivers = DRIVERS.get(line, ("mout",))

    def row(kind, middle):
        left = [f"mout_{kind}_{line}"] if "mout" in drivers else []
        right = [f"moutb_{kind}_{line}"] if "moutb" in drivers else []
        return left + middle + right

    return Stage(
        pmos=row("p", [f"mlatch_pa_{line}", f"mlatch_pb_{line}"]),
        nmos=row("n", [f"min_na_{line}", f"mlatch_na_{line}", f"mlatch_nb_{line}", f"min_nb_{line}"]),
    )


CELL = rows.Cell(
    name="levelshift",
    stages=[shifter(line) for line in LINES] + [INVERTERS],
    supplies=("VDDA", "VDDD", "VSS"),
    ports={**{f"{line.upper()}_IN": "bottom" for line in LINES}, **{name: "top" for name in OUTPUTS}},
    over={f"cpreset_{side}_{line}": LINES.index(line) for line in PRESET for side in ("high", "low")},
)

rows.run(CELL, globals())
