from pathlib import Path

from circuit import BenchError

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def read_subckts(*paths):
    """{name: (ports, [lines])} of every .subckt in the files, continuation
    lines joined, comments dropped."""
    out = {}
    for path in paths:
        text = Path(path).read_text().replace("\n+", " ")
        name = None
        for raw in text.split("\n"):
            line = raw.split(" $ ")[0].split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                ports = [w.lower() for w in words[2:] if "=" not in w]
                out[name] = (ports, [])
            elif words[0].lower().startswith(".ends"):
                name = None
            elif name:
                out[name][1].append(line)
    return out


def mos_paths(subckts, top, prefix):
    """Every MOS below the instance `prefix` of `top`: [(path, kind)], path
    as ngspice names the PSP device (n.<prefix>.<...>.xm1.nsg13_lv_nmos),
    kind its model, or "diode" where its gate is on a channel terminal, or
    "dummy" where its drain is its source (a layout's dummy)."""
    found = []
    for line in subckts[top][1]:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        args = [w for w in words[1:] if "=" not in w]
        model = args[-1].lower()
        inst = f"{prefix}.{words[0].lower()}"
        if model in MOS:
            d, g, src = (a.lower() for a in args[:3])
            # an extractor may name either channel terminal the drain
            kind = "dummy" if d == src else "diode" if g in (d, src) else model
            found.append((f"n.{inst}.n{model}", kind))
        elif model in subckts:
            found += mos_paths(subckts, model, inst)
    return found


def break_stoppers(netlist, subckt, pairs):
    """Text of `netlist` with, inside .subckt `subckt`, the rppd between each
    (feedback node, gate) pair re-connected from the gate to a new node
    brk_<gate>. Exactly one rppd must join each pair."""
    lines = Path(netlist).read_text().replace("\n+", " ").split("\n")
    inside, hits = False, {pair: 0 for pair in pairs}
    for k, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == subckt
        elif head.startswith(".ends"):
            inside = False
        elif inside and head.startswith("x"):
            args = [w for w in words[1:] if "=" not in w]
            if not args or args[-1].lower() != "rppd":
                continue
            ends = [a.lower() for a in args[:2]]
            for fb, gate in pairs:
                if sorted(ends) == sorted((fb, gate)):
                    words[1 + ends.index(gate)] = f"brk_{gate}"
                    lines[k] = " ".join(words)
                    hits[(fb, gate)] += 1
    for pair, n in hits.items():
        if n != 1:
            raise BenchError(f"loop break: {n} rppd between {pair[0]} and {pair[1]} in {subckt} "
                             f"(wanted exactly one)")
    return "\n".join(lines)


def without_subckt(path, name):
    """Text of the netlist at `path` with .subckt `name` left out."""
    out, skip = [], False
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == name:
            skip = True
        if not skip:
            out.append(line)
        if skip and words and words[0].lower().startswith(".ends"):
            skip = False
    return "\n".join(out)


def ladder_variant(text, global_node, lines):
    """nl_ladder's text with `lines` added before its .ends, and
    `global_node` declared global for the bench to drive."""
    if text.count(".ends nl_ladder") != 1:
        raise BenchError("nl_ladder.spice: no single '.ends nl_ladder' to add a bench's probe before")
    return f".global {global_node}\n" + text.replace(".ends nl_ladder", "\n".join(lines) + "\n.ends nl_ladder")
