import re
from pathlib import Path

SUBCKT = re.compile(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends\b")


def _joined(text):
    return re.sub(r"\n\+", " ", text)


def _instances(body):
    """Own transistors and the subcircuit name of every instance in body."""
    own = len(re.findall(r"(?im)^n\S*\s", body))
    children = []
    for line in re.findall(r"(?im)^x\S*\s[^\n]*", body):
        words = [word for word in line.split() if "=" not in word]
        children.append(words[-1].lower())
    return own, children


def transistors(deck, netlist):
    """Transistors simulated by deck (title line first), its instances expanded from the subcircuits in deck and netlist.

    An instance of a subcircuit defined nowhere raises, so a cell missing from the netlist is never counted as empty."""
    library = _joined(Path(netlist).read_text()) + "\n" + _joined(deck)
    cells = {name.lower(): _instances(body) for name, body in SUBCKT.findall(library)}
    top = SUBCKT.sub("", _joined(deck).split("\n", 1)[-1])

    def total(name, seen):
        if name not in cells:
            raise ValueError(f"subcircuit {name} is not defined")
        if name in seen:
            raise ValueError(f"subcircuit {name} instantiates itself")
        own, children = cells[name]
        return own + sum(total(child, seen | {name}) for child in children)

    own, children = _instances(top)
    return own + sum(total(child, frozenset()) for child in children)
