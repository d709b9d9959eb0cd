"""Netlist helpers for the project's own benches."""

import os
import re
from pathlib import Path

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(ValueError):
    pass


def defined(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def code_lines(text):
    """The lines of SPICE text with continuation lines joined and trailing ; or $ comments removed."""
    return [re.split(r"\s[;$]", line)[0] for line in text.replace("\n+", " ").split("\n")]


def instantiated(text):
    """Subcircuit names that X lines use (the last word before any name=value)."""
    found = set()
    for line in code_lines(text):
        if not re.match(r"(?i)\s*x", line):
            continue
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 2:
            found.add(words[-1].lower())
    return found


def kit_cells(texts, library=KIT_CELLS):
    """The kit-cell subcircuits that the texts use and do not define, from the kit's SPICE."""
    whole = "\n".join(texts)
    wanted = sorted(name for name in instantiated(whole) - defined(whole) if name.startswith("sky130_fd_sc_hd__"))
    if not wanted:
        return ""
    kit = Path(library).read_text()
    blocks = []
    for name in wanted:
        match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", kit)
        if not match:
            raise NetlistError(f"{name} is not in {library}")
        blocks.append(match[0])
    return "\n".join(blocks) + "\n"


def with_root(text, root):
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), text)
