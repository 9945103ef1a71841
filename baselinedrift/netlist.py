"""Per-corner cell netlists cut from the kit's .sp files."""

import re
from dataclasses import dataclass
from pathlib import Path

from .errors import BaselinedriftError

SUPPLIES = ("VDD", "VSS")
TERMINAL = re.compile(r"^N_M\d+_([dgs])$", re.I)


class NetlistError(BaselinedriftError):
    pass


def subcircuits(text: str, source: str = "<netlist>") -> dict[str, list[str]]:
    """Every .subckt block by lower-case name, as its lines from .subckt to .ends."""
    blocks: dict[str, list[str]] = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        head = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if head:
            if current is not None:
                raise NetlistError(f"{source}:{number}: .subckt inside {current}")
            current = head.group(1).lower()
            if current in blocks:
                raise NetlistError(f"{source}:{number}: subcircuit {head.group(1)} defined twice")
            blocks[current] = [line]
            continue
        if current is None:
            continue
        blocks[current].append(line)
        if re.match(r"\.ends\b", line, re.I):
            current = None
    if current is not None:
        raise NetlistError(f"{source}: subcircuit {current} has no .ends")
    return blocks


def join_continuations(lines: list[str]) -> list[str]:
    """Joins continuation lines so that each element is one SPICE card."""
    joined: list[str] = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def instance_masters(lines: list[str]) -> list[str]:
    masters = []
    for card in join_continuations(lines):
        if card[:1].lower() == "x":
            tokens = [token for token in strip_comment(card).split() if "=" not in token]
            masters.append(tokens[-1].lower())
    return masters


def strip_comment(card: str) -> str:
    return re.split(r"\s\$", card, maxsplit=1)[0]


def edit_transistors(lines: list[str]) -> list[str]:
    """Renames M cards to start with N and drops W=, which OSDI BSIM-CMG does not take."""
    edited = []
    in_device = False
    for line in lines:
        if line[:1].lower() == "m":
            in_device = True
            line = "N" + line
        elif not line.startswith("+"):
            in_device = False
        if in_device:
            line = re.sub(r"\s+W=\S+", "", line)
        edited.append(line)
    return edited


def cell_netlist(text: str, cell: str, source: str = "<netlist>") -> str:
    blocks = subcircuits(text, source)
    if cell.lower() not in blocks:
        raise NetlistError(f"{cell} not found in {source}")

    order: list[str] = []
    pending = [cell.lower()]
    while pending:
        name = pending.pop()
        if name in order:
            continue
        if name not in blocks:
            raise NetlistError(f"{cell} instantiates {name}, which {source} does not define")
        order.append(name)
        pending.extend(instance_masters(blocks[name]))

    # children first, the cell itself last
    lines = []
    for name in reversed(order):
        lines.extend(edit_transistors(blocks[name]))
        lines.append("")
    return "\n".join(lines)


@dataclass
class Ports:
    order: list[str]
    inputs: list[str]
    outputs: list[str]


def ports(text: str, cell: str) -> Ports:
    """Port order from the .subckt line, directions from what each port reaches.

    In the kit's extracted netlists every port net is one PM_ subcircuit instance that also
    names the transistor terminals on that net, so a port that reaches only gates is an input
    and one that reaches a drain or source is an output.
    """
    blocks = subcircuits(text)
    block = blocks.get(cell.lower())
    if block is None:
        raise NetlistError(f"{cell} not found")
    order = strip_comment(join_continuations(block)[0]).split()[2:]
    if not all(supply in order for supply in SUPPLIES):
        raise NetlistError(f"{cell} lacks a VDD or VSS port")

    reach: dict[str, set[str]] = {port: set() for port in order}
    for card in join_continuations(block):
        if card[:1].lower() != "x":
            continue
        nodes = [token for token in strip_comment(card).split()[1:-1] if "=" not in token]
        kinds = {match.group(1).lower() for node in nodes if (match := TERMINAL.match(node))}
        for node in nodes:
            if node in reach:
                reach[node] |= kinds

    inputs, outputs = [], []
    for port in order:
        if port in SUPPLIES:
            continue
        if reach[port] & {"d", "s"}:
            outputs.append(port)
        elif reach[port] == {"g"}:
            inputs.append(port)
        else:
            raise NetlistError(f"{cell}: port {port} reaches no transistor terminal")
    if not inputs or not outputs:
        raise NetlistError(f"{cell}: found inputs {inputs} and outputs {outputs}")
    return Ports(order, inputs, outputs)


def write(path: Path, text: str, cell: str, source: Path) -> None:
    body = f"* {cell} cut from {source.name} by baselinedrift.netlist\n\n" + text
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.exists() or path.read_text() != body:
        path.write_text(body)
