# =====================================================================================================
# pex_merge.py: extracted netlist with each drawn device's fingers as one instance
# =====================================================================================================
# Usage: python3 -m scripts.pex_merge IN.spice OUT.spice
import re
import sys

SI  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w\w_[np]mos)\s+(.*)$", re.I)


def value(text):
    number, unit = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text).groups()
    return float(number) * SI[unit]


def merge(lines):
    groups, order, kept = {}, [], []
    for line in lines:
        found = MOS.match(line)
        if not found:
            kept.append(line)
            continue
        name, d, g, s, b, model, rest = found.groups()
        params = dict(item.split("=", 1) for item in rest.split())
        geometry = {key: value(params.pop(key)) for key in ("w", "ad", "as", "pd", "ps")}
        fingers = int(params.pop("ng", "1"))
        key = (model, g, b, frozenset((d, s)), params.get("l"), tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = {"d": d, "s": s, "g": g, "b": b, "model": model, "params": params,
                           "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "count": 0}
            order.append(key)
        one = groups[key]
        same = d == one["d"]
        one["w"] += geometry["w"]
        one["ng"] += fingers
        one["count"] += 1
        one["ad"] += geometry["ad" if same else "as"]
        one["as"] += geometry["as" if same else "ad"]
        one["pd"] += geometry["pd" if same else "ps"]
        one["ps"] += geometry["ps" if same else "pd"]
    devices = []
    for n, key in enumerate(order):
        one = groups[key]
        extra = " ".join(f"{k}={v}" for k, v in one["params"].items() if k != "l")
        devices.append(f"XM{n} {one['d']} {one['g']} {one['s']} {one['b']} {one['model']} "
                       f"ad={one['ad'] * 1e12:.6g}p pd={one['pd'] * 1e6:.6g}u as={one['as'] * 1e12:.6g}p "
                       f"ps={one['ps'] * 1e6:.6g}u w={one['w'] * 1e6:.6g}u l={one['params']['l']} "
                       f"ng={one['ng']} {extra}".rstrip())
    return kept, devices, sum(groups[key]["count"] for key in order)


def main(src, out):
    text = open(src).read()
    lines = text.splitlines()
    if not lines or not re.match(r"^\* \S+, extracted by Magic", lines[0]):
        sys.exit(f"pex_merge: {src} is not a netlist written by signoff extract")
    start = next(n for n, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = next(n for n, line in enumerate(lines) if line.lower().startswith(".ends"))
    kept, devices, fingers = merge(lines[start + 1:end])
    head = [f"{lines[0]}; each device's fingers merged into one instance (ng) by scripts/pex_merge.py",
            "* generated file: made by `make pex` from the drawn layout, not edited", *lines[1:start + 1]]
    with open(out, "w") as file:
        file.write("\n".join([*head, *devices, *kept, *lines[end:]]) + "\n")
    print(f"pex_merge: {fingers} MOS fingers written as {len(devices)} instances in {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m scripts.pex_merge IN.spice OUT.spice")
    main(*sys.argv[1:])
