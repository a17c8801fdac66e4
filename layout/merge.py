"""Joins the fingers of each transistor in Magic's flat extraction of a drawn block.

Magic gives every finger its own device (about 1,100 in the ring core), which makes the loop benches
several times slower than the schematic's devices. Fingers with the same model, length, finger width,
gate, bulk and pair of diffusion nets become one device of their summed width with ng fingers and
their summed junction areas and perimeters, each finger's drain and source taken in the group's
sense. Capacitors and other devices pass through, and the
ports take the schematic's names and order.

    merge.py CELL FLAT.spice SCHEMATIC.spice > OUT.spice
"""

import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(RuntimeError):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match[1]) * SCALE[match[2]]


def cards(text):
    """Lines of a netlist with continuations joined and comments, whole or after a $, dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def subckt_ports(text, name):
    for card in cards(text):
        words = card.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise NetlistError(f"no subckt {name}")


def merge(flat_text, ports, cell):
    body = [card for card in cards(flat_text) if not card.lower().startswith((".subckt", ".ends", ".end"))]
    found = [card.split()[1:] for card in cards(flat_text) if card.lower().startswith(".subckt")]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} subckts in the extraction, expected one")
    # flattening drops the port marks, so the labels that name the schematic's ports must all be nets
    nets = {word for card in body for word in card.split()[1:5]}
    absent = [port for port in ports if port not in nets]
    if absent:
        raise NetlistError(f"no net of the extraction is named {', '.join(absent)}")

    groups = OrderedDict()
    others = []
    for card in body:
        words = card.split()
        if words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS:
            drain, gate, source, bulk, model = words[1:6]
            params = {}
            for word in words[6:]:
                key, _, text = word.partition("=")
                params[key] = text
            missing = [key for key in SUMMED + ("l",) if key not in params]
            if missing:
                raise NetlistError(f"{words[0]} lacks {', '.join(missing)}")
            key = (model, params["l"], params["w"], gate, bulk, frozenset((drain, source)))
            group = groups.setdefault(key, {"drain": drain, "source": source, "gate": gate, "bulk": bulk,
                                            "model": model, "l": params["l"], "ng": 0,
                                            **{name: 0.0 for name in SUMMED}})
            group["ng"] += 1
            flipped = drain != group["drain"]
            for name in SUMMED:
                target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if flipped else name
                group[target] += value(params[name])
        elif words[0][0] in "CcXx":
            others.append(words)
        else:
            raise NetlistError(f"cannot read the card {card!r}")

    # a conductor that reaches no device (a resistor's body, say) and a zero capacitor are dropped
    reached = {net for group in groups.values() for net in (group["drain"], group["gate"], group["source"], group["bulk"])}
    # an other device's nets are its words before the model name, which the first parameter follows
    for words in others:
        if words[0][0] in "Xx":
            plain = [word for word in words[1:] if "=" not in word]
            reached |= set(plain[:-1])
    kept, capacitors = [], []
    for words in others:
        if words[0][0] in "Cc":
            if len(words) != 4:
                raise NetlistError(f"cannot read the capacitor {' '.join(words)!r}")
            if value(words[3]) == 0 or not {words[1], words[2]} <= reached:
                continue
            capacitors.append((*sorted(words[1:3]), value(words[3]), words[3]))
        else:
            kept.append(" ".join(words))
    # Magic lists and names the coupling capacitors in a different order from one extraction to
    # the next, and ngspice's sums then differ in their last digits, enough to move a loop that
    # sits near a decision; sorted by their nets and renamed, the netlist is the same every time
    kept += [f"C{number} {first} {second} {text}" for number, (first, second, _, text) in enumerate(sorted(capacitors))]

    lines = [f".subckt {cell} {' '.join(ports)}"]
    for number, group in enumerate(groups.values()):
        lines.append(f"XM{number} {group['drain']} {group['gate']} {group['source']} {group['bulk']} {group['model']} "
                     f"w={group['w'] * 1e6:.4g}u l={group['l']} ng={group['ng']} "
                     f"ad={group['ad'] * 1e12:.5g}p as={group['as'] * 1e12:.5g}p "
                     f"pd={group['pd'] * 1e6:.5g}u ps={group['ps'] * 1e6:.5g}u")
    lines += kept
    lines.append(".ends")
    return "\n".join(lines) + "\n", sum(group["ng"] for group in groups.values()), len(groups)


def main(name, flat_path, schematic_path):
    try:
        ports = subckt_ports(open(schematic_path).read(), name)
        text, fingers, devices = merge(open(flat_path).read(), ports, name)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge: {error}")
    sys.stdout.write(f"* {name}, extracted by Magic with capacitance only; {fingers} fingers joined into "
                     f"{devices} devices by layout/merge.py\n" + text)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
