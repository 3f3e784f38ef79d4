"""The project's own extraction of a drawn cell; what it writes is generated, not to be edited.

Magic gives one MOS a finger. Fingers in parallel (same gate, bulk, drain and source nets, model,
L and other parameters) become one device with the kit's ng and their total w, as, ad, ps and pd,
named after the schematic device it matches by nets, model, L and total W. Resistors, capacitors
and every parasitic capacitor stay as Magic wrote them.

    python3 layout/reduce_pex.py CELL MAGIC.spice OUT.spice SCHEMATIC.spice [SUBCKTS.spice ...]
"""
import math
import re
import sys
from collections import defaultdict

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)", re.I)
SIZES = ("w", "l", "ng", "m", "as", "ad", "ps", "pd")
TOL = 0.01  # as LVS: sizes agree within 1 %
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpfa])?[a-z]*(?![\w.])", re.I)


class Refused(Exception):
    pass


def si(text):
    """'3.25u' -> 3.25e-6"""
    m = NUMBER.fullmatch(text.strip())
    if not m:
        raise Refused(f"not a number: {text}")
    return float(m[1] + (m[2] or "")) * SCALE.get((m[3] or "").lower(), 1)


def lines_of(text):
    """cards, continuations joined, comments dropped"""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            out.append(raw.strip())
    return out


def split(card):
    """name, nodes and model, {key: value}; braces keep their spaces"""
    card = re.sub(r"\{[^}]*\}", lambda m: m[0].replace(" ", ""), card)
    words = re.sub(r"\s*=\s*", "=", card).split()
    bare = [w for w in words[1:] if "=" not in w]
    return words[0], bare, dict(w.split("=", 1) for w in words[1:] if "=" in w)


# schematic
def subckts(texts):
    """{name: (ports, defaults, [cards])}"""
    found, cur = {}, None
    for text in texts:
        for card in lines_of(text):
            word = card.split()[0].lower()
            if word == ".subckt":
                _, bare, defaults = split(card)
                cur = found[bare[0].lower()] = ([n.lower() for n in bare[1:]], defaults, [])
            elif word == ".ends":
                cur = None
            elif cur is not None:
                cur[2].append(card)
    return found


def evaluate(text, scope, depth=0):
    """a size from a number or a {expression} over the subcircuit's parameters"""
    text = text.strip("{}'\" ")
    if depth > 20:
        raise Refused(f"parameters loop at {text}")
    try:
        return si(text)
    except Refused:
        pass
    names = {n: evaluate(scope[n], scope, depth + 1) for n in re.findall(r"[a-z_]\w*", text, re.I)
             if n in scope}
    expr = NUMBER.sub(lambda m: repr(si(m[0])), text)
    return eval(expr, {"floor": math.floor, "max": max, "min": min, "sqrt": math.sqrt, "abs": abs}, names)


def schematic_mos(cell, lib):
    """the cell's MOS, flat: name, model, (d, g, s, b), w, l"""
    out = []

    def walk(sub, prefix, nets, scope):
        ports, _, cards = lib[sub]
        for card in cards:
            if card.lower().startswith(".param"):
                scope.update(split(card)[2])
                continue
            if card[0] not in "xXmM":
                continue
            name, bare, params = split(card)
            model, nodes = bare[-1].lower(), [nets.get(n.lower(), prefix + n.lower()) for n in bare[:-1]]
            if model in lib:
                inner = dict(lib[model][1])
                inner.update({k: repr(evaluate(v, scope)) for k, v in params.items()})
                walk(model, prefix + name.lower() + "_", dict(zip(lib[model][0], nodes)), inner)
            elif MOS.fullmatch(model):
                mult = evaluate(params.get("m", "1"), scope)
                out.append((prefix.upper() + name.upper(), model, tuple(nodes),
                            evaluate(params["w"], scope) * mult, evaluate(params["l"], scope)))

    if cell not in lib:
        raise Refused(f"no .subckt {cell} in the schematic")
    walk(cell, "", {p: p for p in lib[cell][0]}, dict(lib[cell][1]))
    return out


# extraction
def fingers(cards):
    """Magic's MOS grouped as parallel: {key: [(nodes, params)]}; other cards and dropped dummies"""
    groups, others, dropped = defaultdict(list), [], 0
    for card in cards:
        if card[0] not in "xXmM":
            others.append(card)
            continue
        name, bare, params = split(card)
        if not MOS.fullmatch(bare[-1]):
            others.append(card)
            continue
        d, g, s, b = (n.lower() for n in bare[:4])
        if d == g == s == b:
            dropped += 1  # a dummy with every terminal on one net: no current, no charge
            continue
        if d == s:
            others.append(card)  # drain shorted to source: as Magic wrote it
            continue
        if si(params.get("m", "1")) != 1:
            raise Refused(f"{name} has m = {params['m']}; Magic writes one device a finger")
        rest = tuple(sorted((k.lower(), v) for k, v in params.items() if k.lower() not in SIZES))
        key = (bare[-1].lower(), g, b, frozenset((d, s)), round(si(params["l"]) * 1e9, 1), rest)
        groups[key].append(((d, s), params))
    return groups, others, dropped


def match(key, total_w, devices):
    model, g, b, ends, l_nm, _ = key
    hits = [dev for dev in devices
            if dev[1] == model and dev[2][1] == g and dev[2][3] == b and frozenset((dev[2][0], dev[2][2])) == ends
            and math.isclose(dev[4] * 1e9, l_nm, rel_tol=TOL) and math.isclose(dev[3], total_w, rel_tol=TOL)]
    if len(hits) != 1:
        what = f"{model} g={g} b={b} d/s={'/'.join(sorted(ends))} l={l_nm:g}n w={total_w * 1e6:.6g}u"
        near = [dev[0] for dev in devices if dev[1] == model and frozenset((dev[2][0], dev[2][2])) == ends]
        raise Refused(f"{what} matches {'no' if not hits else 'more than one'} schematic device"
                      f" ({', '.join(h[0] for h in hits) or 'on these nets: ' + (', '.join(near) or 'none')})")
    return hits[0]


def fmt(value, unit):
    return f"{value / SCALE[unit]:.6g}{unit}"


def reduce(cell, magic_text, schematic_texts):
    """the reduced netlist's text"""
    cards = lines_of(magic_text)
    head = next((c for c in cards if c.lower().startswith(f".subckt {cell.lower()} ")), None)
    if head is None:
        raise Refused(f"no .subckt {cell} in Magic's netlist")
    body = cards[cards.index(head) + 1:]
    body = body[:next(i for i, c in enumerate(body) if c.lower().startswith(".ends"))]
    devices = schematic_mos(cell.lower(), subckts(schematic_texts))
    groups, others, dropped = fingers(body)
    named, out = {}, {}
    for key, members in groups.items():
        total_w = sum(si(p["w"]) for _, p in members)
        dev = match(key, total_w, devices)
        if dev[0] in named:
            raise Refused(f"{dev[0]} is matched by two groups of fingers")
        named[dev[0]] = members
        d, g, s, b = dev[2]
        size = {"as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
        for (fd, _), p in members:
            flip = fd != d  # this finger's drain is the schematic's source
            for k in size:
                side = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[k] if flip else k
                size[k] += si(p.get(side, "0"))
        ng = sum(round(si(p.get("ng", "1"))) for _, p in members)
        rest = " ".join(f"{k}={v}" for k, v in key[5])
        out[devices.index(dev)] = (f"{dev[0]} {d} {g} {s} {b} {dev[1]} w={fmt(total_w, 'u')} l={fmt(si(members[0][1]['l']), 'u')}"
                   f" ng={ng} as={fmt(size['as'], 'p')} ad={fmt(size['ad'], 'p')} ps={fmt(size['ps'], 'u')}"
                   f" pd={fmt(size['pd'], 'u')}" + (f" {rest}" if rest else ""))
    if missing := [dev[0] for dev in devices if dev[0] not in named]:
        raise Refused(f"schematic devices with no fingers in the extraction: {', '.join(missing)}")
    taken = {c.split()[0].lower() for c in others}
    if clash := sorted(n for n in named if n.lower() in taken):
        raise Refused(f"names taken by Magic's own elements: {', '.join(clash)}")
    fingers_in = sum(len(m) for m in named.values())
    return "\n".join([f"* {cell}: Magic's extraction with its {fingers_in} fingers merged into {len(named)} devices"
                      f" ({dropped} inert dummies dropped); generated by layout/reduce_pex.py, do not edit",
                      head, *(out[i] for i in sorted(out)), *others, f".ends {cell}", ""])


def main(argv):
    if len(argv) < 4:
        sys.exit(__doc__)
    cell, magic, target, *schematics = argv
    try:
        text = reduce(cell, open(magic).read(), [open(p).read() for p in schematics])
    except Refused as error:
        sys.exit(f"reduce_pex: {cell}: {error}")
    with open(target, "w") as f:
        f.write(text)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
