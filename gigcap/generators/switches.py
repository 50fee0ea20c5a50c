import sys

from gigcap.generators import cards

# bit, plate port, level port; the termination has no level and stays at VSS after tracking
BITS = [(f"b{index}", f"P{index}", f"PLATE{index}") for index in range(9, -1, -1)] + [("termination", "PT", "VSS")]
SUFFIX = {name: name.removeprefix("b") if name != "termination" else "t" for name, _, _ in BITS}
PORTS = ("VIN", "TRACK", *(level for _, _, level in BITS[:-1]), *(plate for _, plate, _ in BITS), "VDDA", "VSS")


def gate_lines(group, track, track_bar, logic, ramps):
    """Gate lines of one group of input switches, slow to turn on and fast to turn off, and the enable of its drivers,
    which rises only with track low, the nmos gates near VSS and the pmos gates near VDDA."""
    gate, gate_bar, low = f"gate{group}", f"gate_bar{group}", f"gate_low{group}"
    enable, enable_bar, stack_a, stack_b = f"enable{group}", f"enable_bar{group}", f"enable_a{group}", f"enable_b{group}"
    return [
        (f"mgate_p{group}", ramps["gate_rise"]["device"], gate, track_bar, "VDDA", "VDDA"),
        (f"mgate_n{group}", logic["gate_n"], gate, track_bar, "VSS", "VSS"),
        (f"mgate_bar_n{group}", ramps["gate_fall"]["device"], gate_bar, track, "VSS", "VSS"),
        (f"mgate_bar_p{group}", logic["gate_bar_p"], gate_bar, track, "VDDA", "VDDA"),
        (f"msense_n{group}", logic["sense_n"], low, gate, "VSS", "VSS"),
        (f"msense_p{group}", logic["sense_p"], low, gate, "VDDA", "VDDA"),
        (f"menable_na{group}", logic["enable_n"], enable_bar, track_bar, stack_a, "VSS"),
        (f"menable_nb{group}", logic["enable_n"], stack_a, low, stack_b, "VSS"),
        (f"menable_nc{group}", logic["enable_n"], stack_b, gate_bar, "VSS", "VSS"),
        (f"menable_pa{group}", logic["enable_p"], enable_bar, track_bar, "VDDA", "VDDA"),
        (f"menable_pb{group}", logic["enable_p"], enable_bar, low, "VDDA", "VDDA"),
        (f"menable_pc{group}", logic["enable_p"], enable_bar, gate_bar, "VDDA", "VDDA"),
        (f"menable_n{group}", logic["enable_out_n"], enable, enable_bar, "VSS", "VSS"),
        (f"menable_p{group}", logic["enable_out_p"], enable, enable_bar, "VDDA", "VDDA"),
    ]


def group_of(name):
    # bit 9 leaves VIN first and the others follow once its plate has settled
    return "_lead" if name == "b9" else ""


def transistors(sizing):
    """Every transistor as (name, size, drain, gate, source, bulk), the shared track logic first."""
    switches = sizing["switches"]
    logic, ramps = switches["logic"], switches["ramps"]
    devices = [
        ("mtrack_n", logic["track_n"], "track_bar_lead", "TRACK", "VSS", "VSS"),
        ("mtrack_p", logic["track_p"], "track_bar_lead", "TRACK", "VDDA", "VDDA"),
        *gate_lines("_lead", "TRACK", "track_bar_lead", logic, ramps),
        # release of the other plates, a settle ramp after bit 9's drivers are enabled
        ("msettle_p", ramps["settle"]["device"], "settle", "enable_bar_lead", "VDDA", "VDDA"),
        ("msettle_n", logic["settle_n"], "settle", "enable_bar_lead", "VSS", "VSS"),
        ("msettled_n", logic["settled_n"], "settled_bar", "settle", "VSS", "VSS"),
        ("msettled_p", logic["settled_p"], "settled_bar", "settle", "VDDA", "VDDA"),
        ("mrelease_na", logic["release_n"], "track_bar", "enable_bar_lead", "VSS", "VSS"),
        ("mrelease_nb", logic["release_n"], "track_bar", "settled_bar", "VSS", "VSS"),
        ("mrelease_pa", logic["release_p"], "release_stack", "enable_bar_lead", "VDDA", "VDDA"),
        ("mrelease_pb", logic["release_p"], "track_bar", "settled_bar", "release_stack", "VDDA"),
        ("mtrack_rest_n", logic["track_n"], "track_rest", "track_bar", "VSS", "VSS"),
        ("mtrack_rest_p", logic["track_p"], "track_rest", "track_bar", "VDDA", "VDDA"),
        *gate_lines("", "track_rest", "track_bar", logic, ramps),
    ]
    for name, plate, level in BITS:
        bit, group = SUFFIX[name], group_of(name)
        gate, driver = switches["input_gates"][name], switches["drivers"][name]
        up, down, middle, rail = f"up{bit}", f"down{bit}", f"up_stack{bit}", f"down_stack{bit}"
        enable, enable_bar = f"enable{group}", f"enable_bar{group}"
        devices += [
            # input switch
            (f"mswitch_n{bit}", {**gate, "kind": "nmos"}, plate, f"gate{group}", "VIN", "VSS"),
            (f"mswitch_p{bit}", {**gate, "kind": "pmos"}, plate, f"gate_bar{group}", "VIN", "VDDA"),
            # pull-up gate, nand of the level and the enable
            (f"mup_na{bit}", logic["up_gate_n"], up, level, middle, "VSS"),
            (f"mup_nb{bit}", logic["up_gate_n"], middle, enable, "VSS", "VSS"),
            (f"mup_pa{bit}", logic["up_gate_p"], up, level, "VDDA", "VDDA"),
            (f"mup_pb{bit}", logic["up_gate_p"], up, enable, "VDDA", "VDDA"),
            # pull-down gate, nor of the level and the inverse enable, slow to rise
            (f"mdown_na{bit}", logic["down_gate_n"], down, level, "VSS", "VSS"),
            (f"mdown_nb{bit}", logic["down_gate_n"], down, enable_bar, "VSS", "VSS"),
            (f"mdown_pa{bit}", logic["down_gate_p"], rail, level, "VDDA", "VDDA"),
            (f"mdown_pb{bit}", ramps["pull_down"]["device"], down, enable_bar, rail, "VDDA"),
            # driver
            (f"mpull_up{bit}", driver["pull_up"], plate, up, "VDDA", "VDDA"),
            (f"mpull_down{bit}", driver["pull_down"], plate, down, "VSS", "VSS"),
        ]
    return devices


def capacitors(sizing):
    """Every ramp capacitor as (name, size, top plate, bottom plate)."""
    ramps = sizing["switches"]["ramps"]
    caps = [(f"cgate{group}", ramps["gate_rise"]["cap"], f"gate{group}", "VSS") for group in ("_lead", "")]
    caps += [(f"cgate_bar{group}", ramps["gate_fall"]["cap"], f"gate_bar{group}", "VSS") for group in ("_lead", "")]
    caps.append(("csettle", ramps["settle"]["cap"], "settle", "VSS"))
    caps += [(f"cdown{SUFFIX[name]}", ramps["pull_down"]["cap"], f"down{SUFFIX[name]}", "VSS") for name, _, _ in BITS]
    return caps


def build(sizing):
    return cards.module("switches", PORTS, transistors(sizing), capacitors(sizing))


def main(argv=None):
    return cards.main(argv, "switches", build, ("switches",))


if __name__ == "__main__":
    sys.exit(main())
