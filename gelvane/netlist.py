import re
from pathlib import Path

# Kit device subcircuits, each one device however the kit builds it
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos"}


def cards(text):
    """Lines of a SPICE text with continuations joined, comments and inline comments dropped, lower case."""
    joined = []
    for line in text.lower().split("\n"):
        line = re.sub(r"\s(\$|;).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuits(lines):
    """{name: [instance cards]} of every .subckt, and the cards outside any."""
    found, top, inside = {}, [], None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            inside = words[1]
            found[inside] = []
        elif words[0] == ".ends":
            inside = None
        elif not line.startswith("."):
            (found[inside] if inside else top).append(line)
    return found, top


def instance_model(card):
    """The subcircuit that an X card calls: the last word before the first name=value."""
    words = re.split(r"\s+\S+\s*=", card, maxsplit=1)[0].split()
    return words[-1]


def count_devices(paths, top_text):
    """Devices of the deck top_text (its first line is the title), with every subcircuit of paths expanded."""
    library = {}
    for path in paths:
        found, _ = subcircuits(cards(Path(path).read_text()))
        for name, body in found.items():
            library.setdefault(name, body)
    _, top = subcircuits(cards(top_text.split("\n", 1)[-1]))

    def count(body, above):
        total = 0
        for card in body:
            if card[0] != "x":
                total += card[0] in "rclmdqjbgefhvia"
                continue
            model = instance_model(card)
            if model in KIT_DEVICES:
                total += 1
            elif model in above:
                raise ValueError(f"subcircuit {model} calls itself")
            elif model in library:
                total += count(library[model], above | {model})
            else:
                raise ValueError(f"no subcircuit {model}")
        return total

    return count(top, frozenset())
