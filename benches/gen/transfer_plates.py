# Plate-drive PWL sources, step table and plate-time lines of benches/transfer.sp, printed to standard output
import sys
from fractions import Fraction

from continuation import wrap

T = Fraction("390.625")
CLOCK_EDGE = 18  # CLK_EN rises at this clock edge and the phase generator starts with a PH2
START = (CLOCK_EDGE + 1) * T  # clock edge of the first PH1, ns
PLATE_DELAY = 2  # ns after the phase edge
RAMP = 1  # plate moves and clock edges, ns
MACRO_EDGES = (2, 18, 26)  # EN_BIAS, CLK_EN and RST of benches/support/macro.inc, each 0.5 ns into its clock edge

# STEP GRID
# After a breakpoint ngspice restarts at a tenth of the step it had, so in a quiet stretch the
# points fall 20, 60, 140 and 300 ps after it and then every MAX_STEP. A breakpoint on that grid
# can be missed by a rounding error and end the run with "timestep too small". The measured phase
# edges are therefore rounded to OFFSET plus whole LATTICE steps, which keeps every gap around a
# plate at least CLEARANCE away from the grid.
MAX_STEP = Fraction("0.2")
LATTICE, OFFSET = Fraction("0.2"), Fraction("0.05")
CLEARANCE = Fraction("0.02")
PH1_RANGE = (4, 40)  # edge delays after the clock edge that the check covers, ns
PH2_RANGE = (198, 240)

reset_cycles = 8  # RST falls as the eighth PH1 rises
steps = [(1, 1)] * reset_cycles  # s = 0 while in reset and in the cycle that RST leaves
steps += [(-1, 1), (0.2, 1)]
steps += [(-0.5, -1), (0.5, 1), (0.5, -1), (-0.5, 1), (1, -1), (-1, 1)]
steps += [(1, -1), (1, -1), (0.6, -1)]
steps += [(0.5, 1), (-0.5, -1), (-0.5, 1), (0.5, -1), (-1, 1), (1, -1)]


def vin(side, u):
    c = u if side == "p" else -u
    return f"{{vcmi+({c:g})*(vrefp-vrefn)/2}}"


def ref(side, d):
    hi = (side == "p") == (d > 0)
    return "{vrefp}" if hi else "{vrefn}"


def fbref(side, d, phase):
    # FBP sits on VREFN in PH1 and VREFP in PH2 when D = 1, FBN the mirror
    hi = (phase == 2) == (d > 0)
    if side == "n":
        hi = not hi
    return "{vrefp}" if hi else "{vrefn}"


def edge(points, t, phase, value):
    """A move to value over RAMP, PLATE_DELAY after the phase edge of the cycle that starts at t."""
    last = points[-1][1]
    points.append(((t + PLATE_DELAY, phase), last))
    points.append(((t + PLATE_DELAY + RAMP, phase), value))


def moment(when):
    t, phase = when
    return f"{{{float(t):.3f}n+ph{phase}_at}}"


def plates():
    sources = []
    for side in ("p", "n"):
        tin = [(None, vin(side, steps[0][0]))]
        ta = [(None, vin(side, steps[0][0]))]
        for n, (u, d) in enumerate(steps):
            t0 = START + n * T
            edge(tin, t0, 1, vin(side, u))
            edge(tin, t0, 2, ref(side, d))
            edge(ta, t0, 1, ref(side, d))
            nxt = steps[n + 1][0] if n + 1 < len(steps) else u
            edge(ta, t0, 2, vin(side, nxt))
        fb = [(None, fbref(side, steps[0][1], 1))]
        for n, (u, d) in enumerate(steps):
            t0 = START + n * T
            edge(fb, t0, 1, fbref(side, d, 1))
            edge(fb, t0, 2, fbref(side, d, 2))
        for name, points in (("tin", tin), ("ta", ta), ("fb", fb)):
            sources.append((f"v{name}{side}_src {name}{side}_s", points))
    return sources


def step_table():
    # each cycle's step starts with its PH1 plate move, so the table adds no breakpoint of its own
    points = [(None, "0")]
    for n, (u, d) in enumerate(steps):
        s = (u - d) if n >= reset_cycles else 0
        edge(points, START + n * T, 1, f"{s:g}")
    return points


def pwl(head, points):
    body = " ".join(f"{moment(when)} {value}" for when, value in points[1:])
    return wrap(f"{head} 0 pwl(0 {points[0][1]} {body})")


def plate_lines():
    """Control lines that read both phase edges of the first pass and round them onto the lattice."""
    lines = []
    for phase, after in ((1, START - 20), (2, START + 20)):
        lines.append(f"meas tran ph{phase}_rise when v(ph{phase})=$&half rise=1 from={float(after):.3f}n")
    for phase in (1, 2):
        lines.append(f"let ph{phase}_delay = floor((ph{phase}_rise - {float(START):.3f}n - {float(OFFSET):g}n) / "
                     f"{float(LATTICE):g}n + 0.5) * {float(LATTICE):g}n + {float(OFFSET):g}n")
    return "\n".join(lines)


# GRID CHECK

def near_grid(gap):
    ramp = [MAX_STEP / 10 * (2 ** k - 1) for k in range(1, 5)]
    if gap < ramp[-1] + CLEARANCE:
        return any(abs(gap - point) < CLEARANCE for point in ramp)
    residue = (gap - ramp[-1]) % MAX_STEP
    return min(residue, MAX_STEP - residue) < CLEARANCE


def grid_hits(times, own):
    """Pairs of consecutive breakpoints, one of them in own, whose gap lands on the quiet step grid."""
    points = sorted(set(times))
    return [(before, after) for before, after in zip(points, points[1:])
            if (before in own or after in own) and near_grid(after - before)]


def breakpoints(ph1_delay, ph2_delay):
    """Every breakpoint of the deck from the cycle before the first plate move on, ns, and the deck's own."""
    delay = {1: ph1_delay, 2: ph2_delay}
    own = set()
    for _, points in plates() + [(None, step_table())]:
        own.update(t + delay[phase] for (t, phase), _ in points[1:])
    cycles = range(CLOCK_EDGE, CLOCK_EDGE + len(steps) + 2)
    clock = {k * T + offset for k in cycles for offset in (0, RAMP, T / 2, T / 2 + RAMP)}
    macro = {k * T + offset for k in MACRO_EDGES if k in cycles for offset in (Fraction("0.5"), Fraction("1.5"))}
    return clock | macro | own, own


def lattice(low, high):
    first = -(-(low - OFFSET) // LATTICE)
    return [OFFSET + k * LATTICE for k in range(first, int((high - OFFSET) // LATTICE) + 1)]


def check_grid():
    hits = []
    for ph1_delay in lattice(*PH1_RANGE):
        hits += grid_hits(*breakpoints(ph1_delay, PH2_RANGE[0] + OFFSET))
    for ph2_delay in lattice(*PH2_RANGE):
        hits += grid_hits(*breakpoints(PH1_RANGE[0] + OFFSET, ph2_delay))
    return hits


def main():
    hits = check_grid()
    if hits:
        before, after = hits[0]
        sys.exit(f"transfer_plates: {len(hits)} breakpoints on the step grid, "
                 f"the first at {float(after):.4f} ns after {float(before):.4f} ns")
    print("\n".join(pwl(head, points) for head, points in plates()))
    print()
    print(pwl("vstep step", step_table()))
    print()
    print(plate_lines())


if __name__ == "__main__":
    main()
