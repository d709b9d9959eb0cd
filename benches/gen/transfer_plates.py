# Plate-drive PWL sources and the step table of benches/transfer.sp, printed to standard output
from continuation import wrap

T = 390.625
CLOCK_EDGE = 18  # CLK_EN rises at this clock edge and the phase generator starts with a PH2
START = (CLOCK_EDGE + 1) * T  # clock edge of the first PH1, ns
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


def at(t, phase):
    # a plate moves 2 ns after its phase rises, and the rise is the deck's per-corner parameter
    return f"{{{t + 2:.3f}n+ph{phase}_at}}", f"{{{t + 3:.3f}n+ph{phase}_at}}"


def edge(points, t, phase, value):
    last = points[-1][1]
    begin, end = at(t, phase)
    points.append((begin, last))
    points.append((end, value))


out = []
for side in ("p", "n"):
    tin = [("0", vin(side, steps[0][0]))]
    ta = [("0", vin(side, steps[0][0]))]
    for n, (u, d) in enumerate(steps):
        t0 = START + n * T
        edge(tin, t0, 1, vin(side, u))
        edge(tin, t0, 2, ref(side, d))
        edge(ta, t0, 1, ref(side, d))
        nxt = steps[n + 1][0] if n + 1 < len(steps) else u
        edge(ta, t0, 2, vin(side, nxt))
    fb = [("0", fbref(side, steps[0][1], 1))]
    for n, (u, d) in enumerate(steps):
        t0 = START + n * T
        edge(fb, t0, 1, fbref(side, d, 1))
        edge(fb, t0, 2, fbref(side, d, 2))
    for name, pts in (("tin", tin), ("ta", ta), ("fb", fb)):
        body = " ".join(f"{t} {v}" for t, v in pts[1:])
        text = f"v{name}{side}_src {name}{side}_s 0 pwl(0 {pts[0][1]} {body})"
        out.append(wrap(text))
print("\n".join(out))
print()

# step value of each cycle, changing halfway through its PH1 and read at the end of its PH2
pts = [(0.0, 0)]
for n, (u, d) in enumerate(steps):
    t0 = START + n * T
    s = (u - d) if n >= reset_cycles else 0
    pts.append((t0 + 100, pts[-1][1]))
    pts.append((t0 + 101, s))
body = " ".join(f"{t:.3f}n {v:g}" for t, v in pts[1:])
print(wrap(f"vstep step 0 pwl(0 0 {body})"))
