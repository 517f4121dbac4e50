# ============================================================================
# netlist.py          Subcircuit copies for bench-only netlists
# ============================================================================
from .errors import MeasureError


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name, source):
    lines = logical_lines(text)
    start = next((k for k, line in enumerate(lines)
                  if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
                  and line.split()[1].lower() == name), None)
    if start is None:
        raise MeasureError(f"{source}: subcircuit {name} not found")
    for k in range(start + 1, len(lines)):
        keyword = lines[k].split()[0].lower()
        if keyword == ".ends":
            return lines[start:k + 1]
        if keyword == ".subckt":
            break
    raise MeasureError(f"{source}: subcircuit {name} has no .ends")


def renamed(body, name):
    """Copy of a subcircuit under another name."""
    lines = list(body)
    lines[0] = " ".join([".subckt", name] + lines[0].split()[2:])
    lines[-1] = f".ends {name}"
    return lines


def replace_nets(fields, old, new, source):
    """Fields with the first run of nets old replaced by the nets new."""
    lowered = [field.lower() for field in fields]
    for k in range(len(fields) - len(old) + 1):
        if lowered[k:k + len(old)] == list(old):
            return fields[:k] + list(new) + fields[k + len(old):]
    raise MeasureError(f"{source}: nets {' '.join(old)} not found in {' '.join(fields[:2])}")
