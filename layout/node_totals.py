# Biquad node totals
import re
import sys
from pathlib import Path

# cap_mim_m3_1 at tt, fitted to ngspice AC runs of the kit's model at W = 10 um, L = 5 and 10 um
MIM_AREA = 2.0e-15       # F/um2
MIM_EDGE = 0.19e-15      # F/um
MIM_SHRINK = 0.04        # um off each drawn side

# device loads at tt, vds 0.30 V (signoff sim signoff/livq.toml blk_int, blk_inv, blk_buf --corner tt)
CQ_MOS = 170.0e-15       # one T1-size MOS unit of Cq
T1_GATE = 169.7e-15      # int1's input on v2
INT_OUT = 61.0e-15       # an integrator's output drains
INV_IN = 338.9e-15       # the inverter's input, two T1 gates
BUF_IN = 59.7e-15        # the follower's input
TOP_WIRE = 30e-15        # va and vb wires, as in ip/livq.sp

# design targets
RATIO = 1.0507           # C_A/C_B = f_B/f_A
G_BUF = 0.995            # peak gain of A is 1/g_buf
GAIN_B = 2.0012          # peak gain of B, (Q*bw/f0)^2
TOLERANCE = 0.001

# Cq less this is the damping that the peak gains and Q see. It is the loop lag of the regulating cascodes and
# gate oxide at the filter's tuned G, read from biquad A extracted at tt (bqa bench, Cq - Cin*g_buf*10^(-peak/20)).
LAG = 0.953e-12

NETLISTS = {"A": "build/signoff/bqa/netlists/livq_bqa.spice", "B": "build/signoff/bqb/netlists/livq_bqb.spice"}


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(f"unreadable value {text}")
    return float(m.group(1)) * (scale.get(m.group(2)[:1].lower(), 1.0) if m.group(2) else 1.0)


def mim(width, length):
    w, l = width - MIM_SHRINK, length - MIM_SHRINK
    return MIM_AREA * w * l + MIM_EDGE * 2 * (w + l)


def capacitors(path):
    """Every capacitor of the biquad's subcircuit as (node, node, farads)."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw)
    if not lines or not lines[0].lower().startswith(".subckt"):
        raise ValueError(f"{path}: no subcircuit")
    caps = []
    for line in lines[1:]:
        words = line.split()
        params = {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}
        plain = [w for w in words[1:] if "=" not in w]
        if words[0][0] in "cC":
            caps.append((plain[0], plain[1], value(plain[2])))
        elif plain and plain[-1].endswith("cap_mim_m3_1"):
            count = int(float(params.get("m", "1")))
            caps.append((plain[0], plain[1], count * mim(float(params["w"]), float(params["l"]))))
        elif plain and plain[-1].endswith("nfet_g5v0d10v5"):
            drain, gate, source = plain[:3]
            if drain == source != gate and (float(params["w"]), float(params["l"])) == (5.0, 12.0):
                caps.append((gate, drain, CQ_MOS))
    if not caps:
        raise ValueError(f"{path}: no capacitors")
    return caps


def touching(caps, node):
    return sum(c for a, b, c in caps if node in (a, b) and a != b)


def between(caps, one, other):
    return sum(c for a, b, c in caps if {a, b} == {one, other})


def totals(caps, load):
    found = {a for a, b, _ in caps} | {b for a, b, _ in caps}
    missing = {"in", "out", "v2", "x2"} - found
    if missing:
        raise ValueError(f"nets {sorted(missing)} not in the netlist (labels lost?)")
    cq = between(caps, "out", "x2")
    return {"out": touching(caps, "out") + INT_OUT + INV_IN + load, "v2": touching(caps, "v2") + INT_OUT + T1_GATE,
            "cq": cq, "cq_eff": cq - LAG, "cin": between(caps, "in", "x2")}


def main(paths):
    caps = {}
    for name, path in paths.items():
        print(f"reading biquad {name} from {path}", flush=True)
        caps[name] = capacitors(path)

    # load A with B's input, B with the follower
    b_input = touching(caps["B"], "in")
    node = {"A": totals(caps["A"], b_input + TOP_WIRE), "B": totals(caps["B"], BUF_IN + TOP_WIRE)}

    # compare with the targets
    targets = {"out": RATIO, "v2": RATIO, "cq": None, "cq_eff": RATIO, "cin": RATIO / (GAIN_B * G_BUF)}
    names = {"out": "out", "v2": "v2", "cq": "Cq (out to x2)", "cq_eff": "Cq less the lag", "cin": "Cin (in to x2)"}
    print(f"{'node':<16} {'A (pF)':>9} {'B (pF)':>9} {'A/B':>8} {'target':>8} {'error':>8}")
    off = []
    for key, target in targets.items():
        a, b = node["A"][key], node["B"][key]
        row = f"{names[key]:<16} {a * 1e12:9.4f} {b * 1e12:9.4f} {a / b:8.5f}"
        if target is not None:
            error = a / b / target - 1
            row += f" {target:8.5f} {100 * error:+7.3f}%"
            if abs(error) > TOLERANCE:
                off.append(names[key])
        print(row)
    peak_a = node["A"]["cin"] * G_BUF / node["A"]["cq_eff"]
    peak_b = node["B"]["cin"] / node["B"]["cq_eff"]
    print(f"peak gains from the totals: A {peak_a:.4f} x 1/g_buf, B {peak_b:.4f} (target {GAIN_B})")

    # suggest each change in MIM units of 10 um
    unit = mim(10, 10)
    for key, wanted in (("out", node["A"]["out"] / RATIO), ("v2", node["A"]["v2"] / RATIO),
                        ("cq", LAG + node["A"]["cq_eff"] / RATIO),
                        ("cin", GAIN_B * G_BUF * node["A"]["cin"] / RATIO)):
        print(f"B's {names[key]}: {(wanted - node['B'][key]) / unit:+.4f} units to the target")
    if off:
        print(f"off by more than {100 * TOLERANCE:.1f}%: {', '.join(off)}")
        return 1
    print(f"every ratio within {100 * TOLERANCE:.1f}%")
    return 0


if __name__ == "__main__":
    args = sys.argv[1:]
    if args and len(args) != 2:
        sys.exit("give the netlists of A and B, or none for the sign-off runs' netlists")
    try:
        sys.exit(main(dict(zip("AB", args)) if args else NETLISTS))
    except (OSError, ValueError, KeyError, IndexError) as exc:
        sys.exit(f"node totals: {exc}")
