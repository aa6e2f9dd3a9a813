"""Instances of one subcircuit in a SPICE netlist, for benches that re-measure kit devices."""

import re


class NetlistError(ValueError):
    pass


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def value(text):
    """A SPICE number with its scale suffix (10f, 2.5meg, 1e-15)."""
    found = NUMBER.match(text.strip())
    if not found:
        raise NetlistError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines



def subcircuit_header(text, name):
    """The .subckt line of subcircuit name."""
    header = next((line for line in logical_lines(text)
                   if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
                   and line.split()[1].lower() == name.lower()), None)
    if header is None:
        raise NetlistError(f"no subcircuit {name}")
    return header


def ports(text, name):
    """The ports of subcircuit name, in order."""
    return subcircuit_header(text, name).split()[2:]

def subcircuit(text, name):
    """Lines of subcircuit name, without .subckt and .ends."""
    body, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if inside or body:
                raise NetlistError(f"subcircuit {name} is defined twice")
            inside = True
        elif inside and words[0].lower() == ".ends":
            inside = False
            return body
        elif inside:
            body.append(line)
    raise NetlistError(f"no complete subcircuit {name}")


def instances(lines, model):
    """(name, nodes, parameters) of each X instance of model."""
    found = []
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        if not words[0].lower().startswith("x"):
            continue
        positional = [w for w in words[1:] if "=" not in w]
        if positional and positional[-1].lower() == model.lower():
            parameters = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            found.append((words[0], positional[:-1], parameters))
    return found


def replace_subcircuit(text, name, replacement):
    """text with the definition of subcircuit name swapped for replacement, which holds its own .subckt and .ends."""
    out, skipping, done = [], False, False
    for raw in text.splitlines():
        words = raw.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if done:
                raise NetlistError(f"subcircuit {name} is defined twice")
            skipping = True
            continue
        if skipping:
            if words and words[0].lower() == ".ends":
                skipping, done = False, True
                out.append(replacement)
            continue
        out.append(raw)
    if not done:
        raise NetlistError(f"the netlist has no complete subcircuit {name}")
    return "\n".join(out) + "\n"
