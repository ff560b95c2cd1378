"""Merging of the parallel devices that an extraction writes one finger or one unit at a time."""

import re


class NetlistError(ValueError):
    """A device line that the merge cannot read."""


def parse_device(line):
    """Name, nodes, model and parameters of a subcircuit call."""
    tokens = re.findall(r"(?:[^\s']|'[^']*')+", line)
    positional = [token for token in tokens if "=" not in token]
    if len(positional) < 3 or not positional[0].lower().startswith("x"):
        raise NetlistError(f"not a subcircuit call: {line}")
    parameters = {}
    for token in tokens[len(positional):]:
        if "=" not in token:
            raise NetlistError(f"a node after the parameters: {line}")
        key, value = token.split("=", 1)
        parameters[key.lower()] = value
    return positional[0], positional[1:-1], positional[-1], parameters


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", value := text.lower())
    if not found:
        raise NetlistError(f"not a plain number: {value}")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def merge_key(nodes, model, parameters):
    kind = model.lower()
    # schematic devices carry expressions and stay as drawn
    if any("'" in value for value in parameters.values()):
        return None
    if "fet" in kind:
        if len(nodes) != 4:
            raise NetlistError(f"{model} with {len(nodes)} nodes")
        if any(key in parameters for key in ("m", "mult", "nf")):
            return None
        # Fingers merge only in one orientation. Turned fingers merged with the others moved the
        # notch bench's resonance by 0.06% through the off banks; in one orientation it holds to 1e-9.
        fixed = dict(parameters)
    elif "cap_mim" in kind:
        fixed = {key: value for key, value in parameters.items() if key not in ("m", "mf")}
    else:
        return None
    return kind, tuple(nodes), tuple(sorted(fixed.items()))


def merge_parallel(text):
    """The netlist with devices of one model, size and connection merged into one call.

    MOS fingers of one size, orientation and junctions become one call with m set to their count,
    which is exact, and mult set to it too, so that the kit draws one mismatch with the spread of
    their total area. The kit's narrow-width threshold term reads the width of the call, so a
    finger keeps its own width. Unit MIM capacitors become one call with m and mult set to their
    count, so that their mismatch is that of the total area. Every other line is kept as it is.
    """
    lines = text.splitlines()
    groups = {}
    subcircuit = ""
    for index, line in enumerate(lines):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            subcircuit = line.split()[1]
        elif lowered.startswith(".ends"):
            subcircuit = ""
        if not lowered.startswith("x") or index + 1 < len(lines) and lines[index + 1].startswith("+"):
            continue
        name, nodes, model, parameters = parse_device(line)
        key = merge_key(nodes, model, parameters)
        if key is None:
            continue
        groups.setdefault((subcircuit, key), []).append((index, name, nodes, model, parameters))

    replaced = {}
    for members in groups.values():
        if len(members) == 1:
            continue
        index, name, nodes, model, parameters = members[0]
        merged = dict(parameters)
        if "fet" in model.lower():
            # m makes the copies; mult scales the kit's mismatch to their total area
            merged["m"] = merged["mult"] = str(len(members))
        else:
            count = sum(int(number(member[4].get("m", "1"))) for member in members)
            merged["m"] = merged["mult"] = str(count)
            merged.pop("mf", None)
        replaced[index] = " ".join([name, *nodes, model, *(f"{key}={value}" for key, value in merged.items())])
        for member in members[1:]:
            replaced[member[0]] = None

    out = []
    for index, line in enumerate(lines):
        if index in replaced:
            if replaced[index] is not None:
                out.append(replaced[index])
        else:
            out.append(line)
    return "\n".join(out) + "\n"



def split_gate(text, cell, net, opened, copy):
    """The netlist with a copy of one subcircuit whose loads on a gate line take their gate from a new net.

    Each transistor of the cell whose gate is `net` and whose drain is not moves its gate to
    `opened`; the diode that drives the line keeps it, and so do the line's wire capacitances.
    The copy is named `copy` and brings out `net` and `opened` after the cell's own ports, so that
    a bench can open a loop between them. The cell itself is kept as it was.
    """
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines)
             if line.lower().startswith(".subckt") and line.split()[1:2] == [cell]]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} subcircuits named {cell}")
    start = found[0]
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError(f"subcircuit {cell} has no end")
    if any(line.startswith("+") for line in lines[start:end + 1]):
        raise NetlistError(f"subcircuit {cell} has continued lines, which the split does not read")

    ports = lines[start].split()[2:]
    if net in ports:
        raise NetlistError(f"{net} is already a port of {cell}")
    body = lines[start + 1:end]
    if any(opened in line.split() for line in body):
        raise NetlistError(f"{opened} is already a net of {cell}")

    moved = 0
    copied = []
    for line in body:
        if line.lower().startswith("x"):
            name, nodes, model, parameters = parse_device(line)
            if "fet" in model.lower() and len(nodes) == 4 and nodes[1] == net and nodes[0] != net:
                nodes = [nodes[0], opened, *nodes[2:]]
                line = " ".join([name, *nodes, model, *(f"{key}={value}" for key, value in parameters.items())])
                moved += 1
        copied.append(line)
    if moved == 0:
        raise NetlistError(f"no transistor of {cell} has its gate on {net} and its drain elsewhere")
    return "\n".join([*lines, f".subckt {copy} {' '.join(ports)} {net} {opened}", *copied,
                      f".ends {copy}"]) + "\n"
