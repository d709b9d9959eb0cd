# Plate-drive PWL sources of benches/cmfb.sp: VIN at mid-scale, D from the ideal loop equations
from continuation import wrap

T = 390.625
START = 16 * T
RESET = 8
CYCLES = 30
a1, a2, c2 = 1 / 7, 5 / 27, 1 / 27
u1 = u2 = 0.0
y = -1
ys = []
for n in range(CYCLES):
    if n < RESET:
        ys.append(-1)
        continue
    ys.append(y)
    u1 = u1 + a1 * (0 - y)
    u2 = u2 + a2 * u1 - c2 * y
    y = 1 if u2 > 0 else -1

def ref(side, d, phase, plate):
    # plate: "in" (C_in, reference in PH2), "a" (C_A, reference in PH1), "fb" (C_FB2)
    if plate == "fb":
        hi = (phase == 2) == (d > 0)
    else:
        hi = d > 0
    if side == "n":
        hi = not hi
    return "{vrefp}" if hi else "{vrefn}"

out = []
for side in ("p", "n"):
    for plate, name in (("in", "tin"), ("a", "ta"), ("fb", "fb")):
        first = "{vcmi}" if plate != "fb" else ref(side, -1, 1, "fb")
        pts = [(0.0, first)]
        for n, d in enumerate(ys):
            t0 = START + n * T
            if plate == "in":
                v1, v2 = "{vcmi}", ref(side, d, 2, plate)
            elif plate == "a":
                v1, v2 = ref(side, d, 1, plate), "{vcmi}"
            else:
                v1, v2 = ref(side, d, 1, plate), ref(side, d, 2, plate)
            for t, v in ((t0 + 2, v1), (t0 + 186, v2)):
                pts.append((t, pts[-1][1]))
                pts.append((t + 1, v))
        body = " ".join(f"{t:.3f}n {v}" for t, v in pts[1:])
        out.append(wrap(f"v{name}{side}_src {name}{side}_s 0 pwl(0 {first} {body})"))
print("\n".join(out))
