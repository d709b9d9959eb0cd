# Plate-drive PWL sources and the step table of benches/transfer.sp, printed to standard output
from continuation import wrap

T = 390.625
START = 400.0  # first PH1 rise, ns
reset_cycles = 6
steps = [(1, 1)] * reset_cycles + [(1, 1)]  # s = 0 while in reset and one idle cycle after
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

def edge(points, t, value):
    last = points[-1][1]
    points.append((t, last))
    points.append((t + 1.0, value))

out = []
for side in ("p", "n"):
    tin = [(0.0, vin(side, steps[0][0]))]
    ta = [(0.0, vin(side, steps[0][0]))]
    for n, (u, d) in enumerate(steps):
        t0 = START + n * T
        edge(tin, t0 + 2, vin(side, u))
        edge(tin, t0 + 186, ref(side, d))
        edge(ta, t0 + 2, ref(side, d))
        nxt = steps[n + 1][0] if n + 1 < len(steps) else u
        edge(ta, t0 + 186, vin(side, nxt))
    fb = [(0.0, fbref(side, steps[0][1], 1))]
    for n, (u, d) in enumerate(steps):
        t0 = START + n * T
        edge(fb, t0 + 2, fbref(side, d, 1))
        edge(fb, t0 + 186, fbref(side, d, 2))
    for name, pts in (("tin", tin), ("ta", ta), ("fb", fb)):
        body = " ".join(f"{t:.3f}n {v}" for t, v in pts[1:])
        text = f"v{name}{side}_src {name}{side}_s 0 pwl(0 {pts[0][1]} {body})"
        out.append(wrap(text))
print("\n".join(out))
print()

# step value of each cycle, held from its PH1 rise to the next
pts = [(0.0, 0)]
for n, (u, d) in enumerate(steps):
    t0 = START + n * T
    s = (u - d) if n > reset_cycles else 0
    pts.append((t0 + 1, pts[-1][1]))
    pts.append((t0 + 2, s))
body = " ".join(f"{t:.3f}n {v:g}" for t, v in pts[1:])
print(wrap(f"vstep step 0 pwl(0 0 {body})"))
