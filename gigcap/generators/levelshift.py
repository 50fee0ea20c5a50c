import sys

from gigcap.generators import cards

# control line, input port at VDDD, output at VDDA of the same sense, output of the inverse sense, safe state
# (the input value that the shifter takes while VDDA comes up without VDDD, or None where any state will do)
LINES = [
    ("comp_en", "COMP_EN_IN", "EN", "ENN", 0),
    ("az", "AZ_IN", None, "AZN", None),
    ("msb_hold", "MSB_HOLD_IN", None, "MSBINITN", 1),
    ("lsb_reset", "LSB_RESET_IN", "LSBINIT", None, 1),
    ("track", "TRACK_IN", "TRACK", None, None),
] + [(f"plate{index}", f"PLATE{index}_IN", f"PLATE{index}", None, None) for index in range(9, -1, -1)]

PORTS = (*(line[1] for line in LINES), *(port for line in LINES for port in (line[2], line[3]) if port),
         "VDDA", "VDDD", "VSS")


def transistors(sizing):
    """Every transistor as (name, size, drain, gate, source, bulk)."""
    devices = sizing["levelshift"]["devices"]
    found = []
    for line, source, same, inverse, _ in LINES:
        inverted, low_when_set, high_when_set = f"{line}_n", f"{line}_xn", f"{line}_xp"
        found += [
            # inverse of the input at VDDD
            (f"minv_n_{line}", devices["inv_n"], inverted, source, "VSS", "VSS"),
            (f"minv_p_{line}", devices["inv_p"], inverted, source, "VDDD", "VDDD"),
            # input pair and latch at VDDA
            (f"min_na_{line}", devices["in_n"], low_when_set, source, "VSS", "VSS"),
            (f"min_nb_{line}", devices["in_n"], high_when_set, inverted, "VSS", "VSS"),
            (f"mlatch_pa_{line}", devices["latch_p"], low_when_set, high_when_set, "VDDA", "VDDA"),
            (f"mlatch_pb_{line}", devices["latch_p"], high_when_set, low_when_set, "VDDA", "VDDA"),
            (f"mlatch_na_{line}", devices["latch_n"], low_when_set, high_when_set, "VSS", "VSS"),
            (f"mlatch_nb_{line}", devices["latch_n"], high_when_set, low_when_set, "VSS", "VSS"),
        ]
        if same:
            found += [(f"mout_n_{line}", devices["out_n"], same, low_when_set, "VSS", "VSS"),
                      (f"mout_p_{line}", devices["out_p"], same, low_when_set, "VDDA", "VDDA")]
        if inverse:
            found += [(f"moutb_n_{line}", devices["out_n"], inverse, high_when_set, "VSS", "VSS"),
                      (f"moutb_p_{line}", devices["out_p"], inverse, high_when_set, "VDDA", "VDDA")]
    return found


def capacitors(sizing):
    """Preset capacitors as (name, size, top plate, bottom plate): the node that is high in the safe state is
    lifted with VDDA and the other is held to VSS."""
    preset = sizing["levelshift"]["capacitors"]["preset"]
    found = []
    for line, _, _, _, safe in LINES:
        if safe is None:
            continue
        high, low = (f"{line}_xp", f"{line}_xn") if safe else (f"{line}_xn", f"{line}_xp")
        found += [(f"cpreset_high_{line}", preset, high, "VDDA"), (f"cpreset_low_{line}", preset, low, "VSS")]
    return found


def build(sizing):
    return cards.module("levelshift", PORTS, transistors(sizing), capacitors(sizing))


def main(argv=None):
    return cards.main(argv, "levelshift", build, ("levelshift",))


if __name__ == "__main__":
    sys.exit(main())
