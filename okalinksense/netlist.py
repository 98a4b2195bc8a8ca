"""SPICE netlist reading shared by the layout script and the bench generators."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def read_lines(path, root=ROOT):
    """Cards of a netlist with comments dropped, continuations joined and .include lines
    (paths from the project root) expanded."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.lower().startswith(".include"):
            lines += read_lines(root / line.split()[1].strip("'\""), root)
        else:
            lines.append(line)
    return lines


def read_subckts(path, root=ROOT):
    """{name: {"ports": [...], "cards": [[word, ...], ...]}} for every .subckt in path."""
    subckts, current = {}, None
    for line in read_lines(path, root):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = subckts[words[1]] = {"ports": words[2:], "cards": []}
        elif key == ".ends":
            current = None
        elif current is not None:
            current["cards"].append(words)
    return subckts
