import hashlib
import math
import re
import struct
from dataclasses import dataclass

import numpy as np

# Threshold offset of a one-fin device (1 sigma), scaled by 1/sqrt(nfin).
SIGMA_ONE_FIN = 20e-3


class MismatchError(ValueError):
    pass


# NETLIST

@dataclass
class Subcircuit:
    name: str
    header: str
    lines: list


@dataclass
class Device:
    path: str
    model: str
    nfin: int
    delvtrand: float


def logical_lines(text):
    """The lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.split("\n"):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MismatchError("a continuation line opens the text")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(*texts):
    """Every .subckt of the texts by lower-case name. The first definition wins, as in ngspice."""
    found, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            word = line.split()[0].lower()
            if word == ".subckt":
                if current:
                    raise MismatchError(f"a .subckt opens inside {current.name}")
                name = line.split()[1].lower()
                current = Subcircuit(name, line, [])
            elif word == ".ends":
                if not current:
                    raise MismatchError(".ends without .subckt")
                found.setdefault(current.name, current)
                current = None
            elif current:
                current.lines.append(line)
    if current:
        raise MismatchError(f"{current.name} has no .ends")
    return found


def _head(line):
    """Element name, nodes and model (or subcircuit) of an instance line, before its parameters."""
    words = line.split("=")[0].split()
    return words[:-1] if "=" in line else words


def device_of(line):
    """Model and fin count of a FinFET instance line."""
    head = _head(line)
    if len(head) < 6:
        raise MismatchError(f"not a four-terminal device: {line}")
    found = re.search(r"(?i)\bnfin\s*=\s*\{?\s*([0-9.eE+-]+)\s*\}?", line)
    if not found:
        raise MismatchError(f"device without nfin: {line}")
    nfin = float(found[1])
    if nfin < 1 or nfin != int(nfin):
        raise MismatchError(f"nfin is not a positive whole number: {line}")
    if re.search(r"(?i)\bdelvtrand\s*=", line):
        raise MismatchError(f"device already carries a threshold offset: {line}")
    return head[-1].lower(), int(nfin)


# DRAWS

def sigma(nfin):
    return SIGMA_ONE_FIN / math.sqrt(nfin)


def draw(seed, key, nfin):
    """Threshold offset (V) of one device: sigma(nfin) times a normal deviate that depends only on the seed
    and the device's key, so a device keeps its draw whatever else the netlist holds."""
    digest = hashlib.sha256(key.encode()).digest()
    generator = np.random.default_rng([seed, *struct.unpack("<4I", digest[:16])])
    return sigma(nfin) * float(generator.standard_normal())


def personalize(deck, library, seed, alias=None):
    """One seed's copy of a deck: every subcircuit instance that the deck reaches gets a subcircuit of its own,
    and every FinFET in it its own delvtrand. Returns the deck with its instances renamed, the subcircuits'
    text, and the devices.

    A device's key is its instance path (xbufi.xrestore.n1), with the first name mapped through alias, so
    that two copies of one block in a bench can carry the same draw.
    """
    alias = {name.lower(): target.lower() for name, target in (alias or {}).items()}
    cells = subcircuits(library)
    local = subcircuits(deck)
    known = cells | local
    devices, copies = [], []

    def element(line, path):
        first = line[0].lower()
        if first == "n":
            model, nfin = device_of(line)
            name = _head(line)[0].lower()
            full = f"{path}.{name}" if path else name
            parts = full.split(".")
            key = ".".join([alias.get(parts[0], parts[0])] + parts[1:])
            value = draw(seed, key, nfin)
            devices.append(Device(full, model, nfin, value))
            return f"{line} delvtrand={value:.6e}"
        if first == "x":
            head = _head(line)
            cell = head[-1].lower()
            if cell not in known:
                raise MismatchError(f"unknown subcircuit {cell} in: {line}")
            name = head[0].lower()
            full = f"{path}.{name}" if path else name
            copy = expand(known[cell], full)
            words = line.split()
            words[len(head) - 1] = copy
            return " ".join(words)
        return line

    def expand(cell, path):
        copy = f"{cell.name}__{path.replace('.', '__')}"
        header = cell.header.split()
        header[1] = copy
        body = [element(line, path) for line in cell.lines]
        copies.append("\n".join([" ".join(header), *body, ".ends"]))
        return copy

    title, _, body = deck.partition("\n")
    lines, inside, control = [title], False, False
    for line in logical_lines(body):
        word = line.split()[0].lower()
        if control:
            lines.append(line)
            control = word != ".endc"
        elif word == ".control":
            lines.append(line)
            control = True
        elif inside:
            inside = word != ".ends"
        elif word == ".subckt":
            inside = True
        elif word.startswith("."):
            lines.append(line)
        else:
            lines.append(element(line, ""))
    if not devices:
        raise MismatchError("the deck reaches no device")
    paths = [device.path for device in devices]
    if len(set(paths)) != len(paths):
        raise MismatchError("two devices share one instance path")
    return "\n".join(lines) + "\n", "\n\n".join(copies) + "\n", devices
