"""Shifted pMOS cards for NBTI ageing and the aged netlists that use them."""

import re

from .errors import BaselinedriftError

PMOS_CARDS = ("pmos_rvt", "pmos_lvt", "pmos_slvt")
PHIG = re.compile(r"(\bphig\s*=\s*)([-+0-9.eE]+)", re.I)


class AgeingError(BaselinedriftError):
    pass


def suffix(years: float) -> str:
    return f"a{years:g}y"


def model_block(text: str, name: str) -> str:
    """The .model card NAME with its continuation and comment lines."""
    lines = text.splitlines()
    start = None
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".model" and fields[1].lower() == name.lower():
            if start is not None:
                raise AgeingError(f"model {name} is defined twice")
            start = number
    if start is None:
        raise AgeingError(f"model {name} is not defined")
    end = start + 1
    while end < len(lines) and (lines[end].startswith("+") or lines[end].startswith("*") or not lines[end].strip()):
        end += 1
    return "\n".join(lines[start:end]).rstrip() + "\n"


def shifted_card(kit_text: str, name: str, shift: float, age: str) -> str:
    """The kit's card under the name NAME_AGE with phig lowered by `shift` volts, which raises |Vth| by it."""
    block = model_block(kit_text, name)
    head, rest = block.split("\n", 1)
    fields = head.split()
    fields[1] = f"{name}_{age}"
    found = PHIG.findall(rest)
    if len(found) != 1:
        raise AgeingError(f"model {name} has {len(found)} phig fields, expected one")
    value = float(found[0][1]) - shift
    rest = PHIG.sub(lambda match: f"{match.group(1)}{value!r}", rest)
    return (f"* {name} with phig lowered by {shift * 1e3:.4g} mV for the aged corners {age}\n"
            + " ".join(fields) + "\n" + rest)


def aged_netlist(text: str, kit_text: str, shift: float, age: str) -> str:
    """A fresh cell netlist with its pMOS on shifted copies of their kit cards, defined in the same file."""
    used = []
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][:2].upper() == "NM" and fields[5].lower() in PMOS_CARDS:
            card = fields[5].lower()
            if card not in used:
                used.append(card)
            line = re.sub(r"(\s)" + re.escape(fields[5]) + r"(\s)", r"\g<1>" + f"{card}_{age}" + r"\g<2>", line,
                          count=1)
        lines.append(line)
    if not used:
        raise AgeingError("the netlist has no pMOS on a kit card to age")
    cards = [shifted_card(kit_text, card, shift, age) for card in used]
    return "\n".join(cards) + "\n" + "\n".join(lines) + "\n"
