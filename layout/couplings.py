import re
import sys
from pathlib import Path

EXTRACTED = Path("build/extracted")

# p net and n net, per cell; every other net is its own mirror
MIRRORS = {
    "ota": "inp inn outp outn foldp foldn loadp loadn btp btn bdp bdn gbp gbn",
    "cmfb": "outp outn tph tnh tpl tnl bph bnh bpl bnl",
    "chopper_ota": "ap an bp bn",
    "chopper_in": "inp inn outp outn",
}

# limit of each net's couplings: an absolute difference in fF, or a fraction of the larger one
LIMITS = {
    "ota": {"inp": 0.3, "outp": 0.3, "foldp": "10%", "loadp": "10%", "btp": "10%", "bdp": "10%", "gbp": "10%"},
    "cmfb": {"outp": 0.3, "tph": "10%", "tpl": "10%", "bph": "10%", "bpl": "10%"},
    "chopper_ota": {"ap": 0.3, "bp": 0.3},
    "chopper_in": {"inp": 0.3, "outp": 0.3},
}

MIRROR = {}
for cell, names in MIRRORS.items():
    names = names.split()
    MIRROR[cell] = {**dict(zip(names[::2], names[1::2])), **dict(zip(names[1::2], names[::2]))}

DEVICE = re.compile(r"X\S+( \S+)+$")
COUPLING = re.compile(r"C\S+ (\S+) (\S+) ([0-9.eE+-]+)$")


def read(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        sys.exit(f"{path}: missing, run signoff extract first")
    couplings = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*") or line.startswith(".subckt") or line.startswith(".ends"):
            continue
        if DEVICE.match(line):
            continue
        match = COUPLING.match(line)
        if not match:
            sys.exit(f"{path}:{number}: unparsed line: {line}")
        first, second, value = match.groups()
        if first != second:
            key = frozenset((first, second))
            couplings[key] = couplings.get(key, 0.0) + float(value) * 1e15
    return couplings


def limits(cell, nets):
    found = []
    for net in sorted(nets):
        for name, limit in LIMITS[cell].items():
            if net in (name, MIRROR[cell][name]) and limit not in found:
                found.append(limit)
    return found


def excess(limit, value, mirror):
    """The difference as a share of what the limit allows."""
    difference = abs(value - mirror)
    if isinstance(limit, str):
        allowed = float(limit.rstrip("%")) / 100 * max(value, mirror)
        return difference / allowed if allowed else 0.0
    return difference / limit


def label(limit):
    return limit.replace("%", " %") if isinstance(limit, str) else f"{limit} fF"


print("| cell | coupling | fF | mirror | fF | difference (fF) | limit | met |")
print("|---|---|---|---|---|---|---|---|")
checked = failed = selfmirrored = 0
worst = {}
for cell in MIRRORS:
    couplings = read(cell)
    if not couplings:
        sys.exit(f"{cell}: no coupling capacitors in the extraction")
    swap = MIRROR[cell]
    done = set()
    for key in sorted(couplings, key=lambda key: -couplings[key]):
        mirror = frozenset(swap.get(net, net) for net in key)
        if mirror == key:
            selfmirrored += 1
            continue
        if key in done:
            continue
        done |= {key, mirror}
        value, other = couplings[key], couplings.get(mirror, 0.0)
        applied = limits(cell, key)
        verdict = "-"
        if applied:
            shares = {limit: excess(limit, value, other) for limit in applied}
            for limit, share in shares.items():
                if share >= worst.get((cell, limit), (0.0,))[0]:
                    worst[cell, limit] = (share, value, other)
            verdict = "yes" if max(shares.values()) <= 1.0 else "no"
            checked += 1
            failed += verdict == "no"
        shown = ", ".join(label(limit) for limit in applied) or "none"
        print(f"| {cell} | {'-'.join(sorted(key))} | {value:.3f} | {'-'.join(sorted(mirror))} | {other:.3f} "
              f"| {abs(value - other):.3f} | {shown} | {verdict} |")

print()
print("| cell | limit | worst difference | of the limit |")
print("|---|---|---|---|")
for (cell, limit), (share, value, other) in worst.items():
    if isinstance(limit, str):
        figure = f"{100 * abs(value - other) / max(value, other, 1e-30):.2f} %"
        print(f"| {cell} | {label(limit)} | {figure} | {100 * share:.0f} % |")
    else:
        print(f"| {cell} | {label(limit)} | {abs(value - other):.3f} fF | {100 * share:.0f} % |")
print()
print(f"{checked - failed} of {checked} mirrored couplings within their limits, "
      f"{selfmirrored} couplings are their own mirror")
sys.exit(1 if failed else 0)
