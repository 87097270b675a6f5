# Magic's C-only extraction of the core, with the fingers and units of each
# device merged back into one instance (m), as the schematic has them, and
# the shorted dummies dropped; each chain of rppd segments in series becomes
# one resistor of their summed length (leaving out the contact heads of the
# inner joints, 0.5 % of each chain). The capacitance of a chain's inner
# nodes moves to its nearer end; every other capacitor is kept. Per-finger
# instances double the time of every whole-regulator transient, and m gives
# the kit's mismatch of the whole device (sigma scaled by sqrt(m W L)).
#   python3 layout/pex.py build/extracted/core.spice build/layout/core_pex.spice [NET ...]
# prints the wiring capacitance of each NET (the sum of its capacitors).
import re
import sys
from collections import OrderedDict

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")


def params(words):
    return OrderedDict(w.split("=", 1) for w in words)


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text)
    if not match:
        raise ValueError(f"pex: cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def series(others, ports, groups):
    # rppd segments and the nets that other devices or ports hold
    segments = []
    rest = []
    for line in others:
        words = line.split()
        if words and words[0].upper().startswith("X") and "rppd" in words:
            a, b, body = words[1:4]
            p = params(words[5:])
            if a == b:
                continue
            segments.append([a, b, body, p])
        else:
            rest.append(line)
    held = set(ports)
    for key in groups:
        held.update(key[1:5] if key[0] in MOS else key[1:3])
    ends = {}
    for i, (a, b, body, p) in enumerate(segments):
        ends.setdefault(a, []).append(i)
        ends.setdefault(b, []).append(i)
    inner = {net for net, segs in ends.items()
             if len(segs) == 2 and net not in held
             and segments[segs[0]][2] == segments[segs[1]][2]
             and segments[segs[0]][3]["w"] == segments[segs[1]][3]["w"]}
    # walk each chain from an outer end
    seen = set()
    chains = []
    for i, seg in enumerate(segments):
        if i in seen:
            continue
        start = seg[0] if seg[0] not in inner else (seg[1] if seg[1] not in inner else None)
        if start is None:
            continue
        path, nodes, net, j = [], [start], start, i
        while True:
            seen.add(j)
            a, b = segments[j][:2]
            net = b if a == net else a
            path.append(j)
            nodes.append(net)
            if net not in inner:
                break
            j = next(k for k in ends[net] if k not in seen)
        chains.append((path, nodes))
    if len(seen) != len(segments):
        sys.exit("pex: an rppd chain closes on itself")
    rename = {}
    lines = []
    for path, nodes in chains:
        first, last = nodes[0], nodes[-1]
        for k, net in enumerate(nodes[1:-1], start=1):
            rename[net] = first if k < len(nodes) / 2 else last
        body, w = segments[path[0]][2], segments[path[0]][3]["w"]
        length = sum(value(segments[j][3]["l"]) for j in path)
        lines.append(f"XR{len(lines)} {first} {last} {body} rppd l={length:.6g} w={w}")
    kept = []
    for line in rest:
        words = line.split()
        if words and words[0].startswith("C"):
            a, b = (rename.get(x, x) for x in words[1:3])
            if a == b:
                continue
            words[1:3] = [a, b]
            line = " ".join(words)
        kept.append(line)
    return lines + kept, len(segments)


def main(src, dst, nets):
    lines = open(src).read().splitlines()
    head, body, tail = [], [], []
    part = head
    for line in lines:
        if part is head and line.lower().startswith(".subckt"):
            head.append(line)
            part = body
            continue
        if part is body and line.lower().startswith(".ends"):
            part = tail
        part.append(line)
    if not body or not tail:
        sys.exit(f"pex: {src} holds no subcircuit")

    groups = OrderedDict()
    others = []
    dropped = 0
    for line in body:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            others.append(line)
            continue
        model = next(w for w in words[1:] if "=" not in w and w in MOS + ("rppd", "cap_cmim")) \
            if any(w in MOS + ("rppd", "cap_cmim") for w in words) else None
        if model in MOS:
            d, g, s, b = words[1:5]
            p = params(words[6:])
            if d == g == s == b:
                dropped += 1
                continue
            if s < d:
                d, s = s, d
                p["ad"], p["as"] = p["as"], p["ad"]
                p["pd"], p["ps"] = p["ps"], p["pd"]
            key = (model, d, g, s, b, p["w"], p["l"])
            groups.setdefault(key, []).append(p)
        elif model == "cap_cmim":
            top, bottom = words[1:3]
            p = params(words[4:])
            groups.setdefault((model, top, bottom, p["w"], p["l"]), []).append(p)
        else:
            others.append(line)

    others, merged = series(others, head[0].split()[2:], groups)

    out = list(head)
    n = 0
    for key, members in groups.items():
        count = len(members)
        if key[0] in MOS:
            model, d, g, s, b, w, l = key
            sums = {k: sum(value(p[k]) for p in members) / count for k in ("ad", "as", "pd", "ps")}
            extra = " ".join(f"{k}={v}" for k, v in members[0].items()
                             if k not in ("w", "l", "ad", "as", "pd", "ps", "m"))
            out.append(f"XM{n} {d} {g} {s} {b} {model} w={w} l={l} ad={sums['ad']:.6g} "
                       f"as={sums['as']:.6g} pd={sums['pd']:.6g} ps={sums['ps']:.6g} m={count} {extra}".rstrip())
        else:
            model, top, bottom, w, l = key
            out.append(f"XC{n} {top} {bottom} {model} w={w} l={l} m={count}")
        n += 1
    out += others + tail
    with open(dst, "w") as f:
        f.write("* generated by layout/pex.py from " + src + "\n")
        f.write("\n".join(out) + "\n")
    wiring = {net: 0.0 for net in nets}
    for line in others:
        words = line.split()
        if words and words[0].startswith("C"):
            for net in words[1:3]:
                if net in wiring:
                    wiring[net] += value(words[3])
    for net in nets:
        if not any(net in l.split()[1:3] for l in others if l.startswith("C")):
            sys.exit(f"pex: no capacitor on the net {net}")
        print(f"pex: wiring on {net} = {wiring[net]*1e15:.1f} fF")
    devices = sum(len(m) for m in groups.values())
    print(f"pex: {devices} MOS and MIM instances merged into {n}, {dropped} shorted dummies dropped, "
          f"{merged} rppd segments joined into {sum(1 for l in others if l.startswith('XR'))} resistors, "
          f"{sum(1 for l in others if l.startswith('C'))} capacitors kept")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: pex.py EXTRACTED.spice OUT.spice [NET ...]")
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
