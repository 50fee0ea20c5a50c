import re


class CardError(ValueError):
    pass


def one_line(netlist, name, header):
    """The one-line SPICE form of a vlsirtools netlist that ngspice and the kit's LVS deck both read.

    vlsirtools spreads every card over "+" lines, quotes each value and adds m='1' to every kit device, so
    the cards are joined, unquoted and m is dropped here. A multiplier other than 1 is refused, because
    the project repeats an instance instead of multiplying it."""
    cards = []
    for line in netlist.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            cards.append(line.strip())

    lines = [header]
    for card in cards:
        words = card.split()
        if words[0].upper() == ".SUBCKT":
            lines.append(" ".join([".subckt"] + words[1:]))
        elif words[0].upper() == ".ENDS":
            lines.append(f".ends {name}")
        else:
            params = [re.sub(r"='([^']*)'$", r"=\1", word) for word in words if "=" in word]
            if any(param.startswith("m=") and param != "m=1" for param in params):
                raise CardError(f"{words[0]} has a multiplier other than 1")
            params = [param for param in params if not param.startswith("m=")]
            lines.append(" ".join([word for word in words if "=" not in word] + params))
    return "\n".join(lines) + "\n"
