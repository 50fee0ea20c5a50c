import os
import sys

# klayout runs this file with its own Python, which does not see the repository
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from gigcap.layout import rows  # noqa: E402
from gigcap.layout.rows import Stage  # noqa: E402

# left to right; in2 devices face the coupling capacitor
CELL = rows.Cell(
    name="comparator",
    stages=[
        Stage(pmos=["mph1", "mp1", "mpz1"], nmos=["mnf1", "mn1", "mnc1"]),
        Stage(pmos=["mpz2", "mp2", "mph2"], nmos=["mni2", "mn2", "mnf2", "mnc2"]),
        Stage(pmos=["mp3"], nmos=["mn3"]),
    ],
    supplies=("VDDA", "VDDD", "VSS"),
    ports={"IN": "left", "OUT": "right", "AZN": "right", "EN": "right", "ENN": "right"},
    columns={"cc": 1},
    quiet=frozenset({"in2"}),
)

rows.run(CELL, globals())
