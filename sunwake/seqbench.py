"""Icarus benches of the wake-up sequencer: the self-checking bench and the reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/sunwake_seq.sv"
GATES = ROOT / "build/seq/sunwake_seq_gates.v"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
BENCHES = {
    "bench": (ROOT / "tb/sunwake_seq_tb.sv", ["checks", "failures"]),
    "reset": (ROOT / "tb/sunwake_seq_reset_tb.sv", ["unknown_outputs", "wrong_outputs"]),
}


class BenchError(RuntimeError):
    pass


def figures(text, names):
    """The named integer figures printed as 'name = N', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"{name} printed {len(found)} times")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"{name} = {found[0]} is not a count")
        values[name] = int(found[0])
    return values


def sources(gates):
    """Compiler arguments for the RTL, or for the gate-level netlist on the kit's unit-delay models."""
    if not gates:
        return [str(RTL)]
    if not GATES.exists():
        raise BenchError(f"{GATES} is missing; run make seq-gates")
    return ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", str(KIT_VERILOG / "primitives.v"),
            str(KIT_VERILOG / "sky130_fd_sc_hd.v"), str(GATES)]


def run(which, folder, gates=False):
    testbench, names = BENCHES[which]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"sunwake_seq_{which}.vvp"
    program.unlink(missing_ok=True)
    flags = ["-Wall"] if not gates else []
    compiled = subprocess.run(["iverilog", "-g2012", *flags, "-Wno-timescale", "-o", str(program), *sources(gates), str(testbench)],
                              capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.exists():
        raise BenchError(f"iverilog failed (exit {compiled.returncode}):\n{compiled.stderr.strip()}")
    simulated = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp failed (exit {simulated.returncode}):\n{simulated.stderr.strip()}")
    for line in simulated.stdout.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    values = figures(simulated.stdout, names)
    if which == "bench" and values["checks"] == 0:
        raise BenchError("the bench checked nothing")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sunwake.seqbench")
    parser.add_argument("which", choices=sorted(BENCHES))
    parser.add_argument("--gates", action="store_true", help="simulate the synthesised netlist instead of the RTL")
    parser.add_argument("--out", help="work folder (default: $SIGNOFF_DIR, else build/work/seqbench/WHICH)")
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build/work/seqbench" / args.which)
    try:
        values = run(args.which, folder, args.gates)
    except (BenchError, OSError) as error:
        sys.exit(f"seqbench {args.which}: {error}")
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
