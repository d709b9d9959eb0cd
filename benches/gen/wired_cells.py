import argparse
import sys
from pathlib import Path

from probed_cells import ProbeError, logical_lines, subcircuit

ROOT = Path(__file__).resolve().parent.parent.parent

# WIRE LOADS
# Sum of the extracted wire capacitors (Cw*) from each net of sunwake_int1 to VSSA, in pF, read from
# build/signoff/sunwake_int1/spec/transfer/tt/cells.spice of the CI run of commit 7637622.
WIRE_PF = {
    "OUTP": 0.7617, "OUTN": 0.9310,
    "YP": 0.2143, "YN": 0.2107,
    "XP": 0.3620, "XN": 0.3684,
    "FP": 0.2439, "FN": 0.2377,
}
# The output and input loads go on the amplifier copy, on the ports that the core's nets reach. The
# core wires YP to the amplifier's INN and YN to its INP, so the ports are read from the instance.
IN_AMPLIFIER = ("OUTP", "OUTN", "YP", "YN")
CORE, AMPLIFIER = "sunwake_int1", "sunwake_ota"
DECK = "benches/transfer.sp"


class WiredError(ValueError):
    pass


def ports(body):
    return body.split("\n", 1)[0].split()[2:]


def instance_pins(line):
    return [word for word in line.split()[1:] if "=" not in word]


def amplifier_pins(core_body):
    """The core's nets on the pins of its one amplifier instance, in port order."""
    instances = [line for line in logical_lines(core_body) if line.split() and line.split()[0].lower().startswith("x")
                 and instance_pins(line.split(";")[0])[-1].lower() == AMPLIFIER]
    if len(instances) != 1:
        raise WiredError(f"{CORE} holds {len(instances)} instances of {AMPLIFIER}, not one")
    return instance_pins(instances[0].split(";")[0])[:-1]


def wired(body, name, loads, renamed):
    """The subcircuit renamed NAME_wired, its renamed children used by their new names, and loads before .ends."""
    out = []
    for line in logical_lines(body):
        words = line.split()
        code, _, comment = line.partition(";")
        if words and words[0].lower() == ".subckt":
            out.append(line.replace(f" {words[1]} ", f" {name}_wired ", 1))
        elif words and words[0].lower().startswith("x") and instance_pins(code)[-1].lower() in renamed:
            model = instance_pins(code)[-1]
            head, _, tail = code.rpartition(f" {model}")
            out.append(f"{head} {model}_wired{tail}" + (f";{comment}" if comment else ""))
        elif words and words[0].lower() == ".ends":
            out.append("* WIRE LOADS")
            out.extend(f"cwire{net.lower()} {node} VSSA {WIRE_PF[net]:g}p ; {net}" for net, node in loads)
            out.append(line)
        else:
            out.append(line)
    return "\n".join(out)


def cells():
    """{file name: text} of both bench copies."""
    core_path, amplifier_path = f"cells/{CORE}.spice", f"cells/{AMPLIFIER}.spice"
    core = subcircuit((ROOT / core_path).read_text(), CORE)
    amplifier = subcircuit((ROOT / amplifier_path).read_text(), AMPLIFIER)
    pins, own = amplifier_pins(core), ports(amplifier)
    if len(pins) != len(own):
        raise WiredError(f"{CORE} connects {len(pins)} pins of {AMPLIFIER}, which has {len(own)} ports")
    reached = {pin.upper(): port for pin, port in zip(pins, own)}
    core_nets = {word.upper() for line in logical_lines(core) for word in line.split(";")[0].split()[1:]}
    missing = [net for net in IN_AMPLIFIER if net not in reached]
    missing += [net for net in WIRE_PF if net not in IN_AMPLIFIER and net not in core_nets]
    if missing:
        raise WiredError(f"no net {', '.join(missing)} in {CORE}")
    amplifier_loads = [(net, reached[net]) for net in IN_AMPLIFIER]
    core_loads = [(net, net) for net in WIRE_PF if net not in IN_AMPLIFIER]
    header = "* Written by benches/gen/wired_cells.py from {}: a bench copy with the first drawing's wire loads.\n"
    amplifier_text = wired(amplifier, AMPLIFIER, amplifier_loads, set())
    core_text = wired(core, CORE, core_loads, {AMPLIFIER})
    return {
        f"{AMPLIFIER}_wired.spice": header.format(amplifier_path) + amplifier_text + "\n",
        f"{CORE}_wired.spice": header.format(core_path) + core_text + "\n",
    }


def deck(text):
    """benches/transfer.sp on the wired copies, with a title line that says how it was written."""
    lines = text.split("\n")
    lines[0] = f"{lines[0]} on the wired bench copy, written by benches/gen/wired_cells.py from {DECK}"
    anchor = f".include cells/{CORE}.spice"
    duts = [index for index, line in enumerate(lines) if line.split()[:1] == ["xdut"]]
    if lines.count(anchor) != 1 or len(duts) != 1 or lines[duts[0]].split()[-1] != CORE:
        raise WiredError(f"{DECK} needs one '{anchor}' line and one xdut line on {CORE}")
    lines[duts[0]] = lines[duts[0]] + "_wired"
    at = lines.index(anchor) + 1
    lines[at:at] = [f".include wired/{AMPLIFIER}_wired.spice", f".include wired/{CORE}_wired.spice"]
    return "\n".join(lines)


def written():
    """{path under the root: text} of every file that the generator writes."""
    files = {f"benches/wired/{name}": text for name, text in cells().items()}
    files["benches/transfer_wired.sp"] = deck((ROOT / DECK).read_text())
    return files


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", default=str(ROOT))
    args = parser.parse_args()
    for path, text in written().items():
        target = Path(args.root) / path
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)


if __name__ == "__main__":
    try:
        main()
    except (ProbeError, WiredError) as error:
        sys.exit(f"wired_cells: {error}")
