import os
import sys

# klayout runs this file with its own Python, which does not see the repository
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from gigcap.layout import rows  # noqa: E402
from gigcap.layout.rows import Stage  # noqa: E402

BITS = [str(index) for index in range(9, -1, -1)] + ["t"]
PLATES = {bit: f"P{bit}" if bit != "t" else "PT" for bit in BITS}

# track logic, ordered so that devices sharing a net sit side by side: bit 9's gate lines, its enable and the
# settle ramp that releases the other plates, then the gate lines and enable of the others
def gate_devices(kind, group):
    if kind == "pmos":
        return [f"mgate_bar_p{group}", f"mgate_p{group}", f"msense_p{group}", f"menable_pa{group}",
                f"menable_pb{group}", f"menable_pc{group}", f"menable_p{group}"]
    return [f"mgate_bar_n{group}", f"mgate_n{group}", f"msense_n{group}", f"menable_na{group}", f"menable_nb{group}",
            f"menable_nc{group}", f"menable_n{group}"]


LEAD = Stage(
    pmos=["mtrack_p", *gate_devices("pmos", "_lead"), "msettle_p", "msettled_p", "mrelease_pa", "mrelease_pb"],
    nmos=["mtrack_n", *gate_devices("nmos", "_lead"), "msettle_n", "msettled_n", "mrelease_na", "mrelease_nb"],
)
REST = Stage(
    pmos=["mtrack_rest_p", *gate_devices("pmos", "")],
    nmos=["mtrack_rest_n", *gate_devices("nmos", "")],
)


def tile(bit):
    return Stage(
        pmos=[f"mswitch_p{bit}", f"mpull_up{bit}", f"mup_pa{bit}", f"mup_pb{bit}", f"mdown_pa{bit}", f"mdown_pb{bit}"],
        nmos=[f"mswitch_n{bit}", f"mpull_down{bit}", f"mdown_na{bit}", f"mdown_nb{bit}", f"mup_na{bit}",
              f"mup_nb{bit}"],
    )


CELL = rows.Cell(
    name="switches",
    stages=[LEAD, REST] + [tile(bit) for bit in BITS],
    supplies=("VDDA", "VSS"),
    ports={**{PLATES[bit]: "top" for bit in BITS},
           "VIN": "bottom", "TRACK": "bottom", **{f"PLATE{bit}": "bottom" for bit in BITS if bit != "t"}},
    over={"cgate_lead": 0, "cgate_bar_lead": 0, "csettle": 0, "cgate": 1, "cgate_bar": 1,
          **{f"cdown{bit}": index + 2 for index, bit in enumerate(BITS)}},
)

rows.run(CELL, globals())
