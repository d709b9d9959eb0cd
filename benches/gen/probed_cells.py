"""Bench copies of product cells with zero-volt loop probes, written into benches/probed/.

Each copy is the cell's subcircuit renamed NAME_probed, with one instance pin moved onto a new
node and a zero-volt source from that node back to the original net. The source's plus side is
the device side, so v(new node) and i(source) give a Tian probe its voltage and current.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent

# cell: (file, {subcircuit: {instance: [(pin index, new node, source name), ...]}})
# A subcircuit that holds no probe itself but instantiates a probed one is listed with {}.
PROBED = {
    "sunwake_int1": ("cells/sunwake_int1.spice", {
        "sunwake_int1": {"xota": [(0, "YNA", "vloopn"), (1, "YPA", "vloopp")]},
    }),
    "sunwake_int2": ("cells/sunwake_int2.spice", {
        "sunwake_int2": {"xota": [(0, "GNA", "vloopn"), (1, "GPA", "vloopp")]},
    }),
    "sunwake_bias": ("cells/sunwake_bias.spice", {
        "sunwake_bias": {},
        "sunwake_bias_buffer": {"xfb": [(1, "FBA", "vloop")]},
    }),
}


class ProbeError(ValueError):
    pass


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise ProbeError(f"no subcircuit {name}")
    return match[0]


def logical_lines(body):
    """The lines of a subcircuit with continuation lines joined onto the line they continue."""
    lines = []
    for line in body.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def probed(body, name, instances, renamed):
    out = []
    seen = set()
    for line in logical_lines(body):
        split = re.search(r"\s([;$])", line)
        code, comment = (line[:split.start()], line[split.start():]) if split else (line, "")
        words = code.split()
        if words and words[0].lower() == ".subckt":
            words[1] = f"{name}_probed"
        elif words and words[0].lower().startswith("x"):
            pins = [word for word in words[1:] if "=" not in word]
            model = pins[-1]
            if model.lower() in renamed:
                words[words.index(model)] = f"{model}_probed"
            sources = []
            for index, node, source in instances.get(words[0].lower(), []):
                if index >= len(pins) - 1:
                    raise ProbeError(f"{words[0]} in {name} has no pin {index}")
                sources.append(f"{source} {node} {words[1 + index]} 0")
                words[1 + index] = node
            if words[0].lower() in instances:
                seen.add(words[0].lower())
            out.append(" ".join(words) + comment)
            out.extend(sources)
            continue
        out.append(" ".join(words) + comment if words else line)
    missing = set(instances) - seen
    if missing:
        raise ProbeError(f"{name} has no instance {', '.join(sorted(missing))}")
    return "\n".join(out)


def generate(cell):
    path, parts = PROBED[cell]
    text = (ROOT / path).read_text()
    renamed = {part.lower() for part, probes in parts.items() if part != cell} | {cell.lower()}
    blocks = [probed(subcircuit(text, part), part, {k.lower(): v for k, v in probes.items()}, renamed)
              for part, probes in parts.items()]
    header = f"* Written by benches/gen/probed_cells.py from {path}: a bench copy with loop probes.\n"
    return header + "\n\n".join(blocks) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "benches/probed"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in PROBED:
        (out / f"{cell}_probed.spice").write_text(generate(cell))


if __name__ == "__main__":
    try:
        main()
    except ProbeError as error:
        sys.exit(f"probed_cells: {error}")
