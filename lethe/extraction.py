"""The drawn cells' netlists for simulation: Magic's extraction with parallel fingers merged.

Magic extracts every finger of a transistor and every MIM unit as a device of its own, so the
extracted ring holds 158 devices where its schematic holds 42 with multipliers, and each bench
that simulates the ring evaluates every finger. Fingers that share all four terminals (drain and
source in either order), the model, w and l are one device with m fingers. Their junction areas
and perimeters are averaged, which keeps each net's total, since the junction charge is linear
in both. MIM units that share both plates, w and l merge the same way. Everything else, the
wiring capacitors among it, is kept as Magic wrote it.

    python3 -m lethe extraction IN OUT
"""
import re
import sys
from pathlib import Path

# X<name> d g s b <model> key=value ...
FET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
# X<name> top bottom <model> key=value ...
MIM = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__cap_mim\S*)\s+(.*)$")
JUNCTION = ("ad", "pd", "as", "ps")


def _params(text):
    params = {}
    for item in text.split():
        key, sep, value = item.partition("=")
        if not sep or not key or not value:
            raise ValueError(f"unreadable device parameter {item!r}")
        if key in params:
            raise ValueError(f"parameter {key} given twice")
        params[key] = value
    return params


def _number(params, key, line):
    try:
        return float(params[key])
    except (KeyError, ValueError):
        raise ValueError(f"device without a numeric {key}: {line}") from None


def _joined(lines):
    """Lines with SPICE continuations folded into the line they continue."""
    out = []
    for line in lines:
        if line.startswith("+"):
            if not out:
                raise ValueError("a continuation line opens the netlist")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


def merge(text):
    """The netlist text with parallel fingers and MIM units merged, in the order of first appearance."""
    lines = _joined(text.splitlines())
    merged = {}
    order = []
    for index, line in enumerate(lines):
        fet = FET.match(line)
        mim = MIM.match(line) if not fet else None
        if fet:
            name, d, g, s, b, model, rest = fet.groups()
            params = _params(rest)
            if "m" in params or "mult" in params:
                raise ValueError(f"device already multiplied: {line}")
            w, l = _number(params, "w", line), _number(params, "l", line)
            for key in JUNCTION:
                _number(params, key, line)
            key = ("fet", model, g, b, frozenset((d, s)), w, l)
            if key in merged:
                group = merged[key]
                if (d, s) != (group["d"], group["s"]):
                    # the same device with drain and source named the other way round
                    params = dict(params, ad=params["as"], pd=params["ps"], **{"as": params["ad"], "ps": params["pd"]})
                group["fingers"].append(params)
                continue
            merged[key] = {"kind": "fet", "name": name, "d": d, "g": g, "s": s, "b": b, "model": model,
                           "w": params["w"], "l": params["l"], "fingers": [params]}
            order.append(("device", key))
        elif mim:
            name, top, bottom, model, rest = mim.groups()
            params = _params(rest)
            if "m" in params or "mult" in params:
                raise ValueError(f"device already multiplied: {line}")
            key = ("mim", model, top, bottom, _number(params, "w", line), _number(params, "l", line))
            if key in merged:
                merged[key]["fingers"].append(params)
                continue
            merged[key] = {"kind": "mim", "name": name, "top": top, "bottom": bottom, "model": model,
                           "w": params["w"], "l": params["l"], "fingers": [params]}
            order.append(("device", key))
        else:
            if line.startswith(("X", "x")) and re.search(r"sky130_fd_pr__(?:[np]fet|cap_mim)", line):
                raise ValueError(f"unparsed device line: {line}")
            order.append(("line", index))

    out = []
    for kind, item in order:
        if kind == "line":
            out.append(lines[item])
            continue
        group = merged[item]
        count = len(group["fingers"])
        if group["kind"] == "fet":
            means = {key: sum(float(f[key]) for f in group["fingers"]) / count for key in JUNCTION}
            out.append(f"{group['name']} {group['d']} {group['g']} {group['s']} {group['b']} {group['model']} "
                       + " ".join(f"{key}={means[key]:.6g}" for key in JUNCTION)
                       + f" w={group['w']} l={group['l']} m={count}")
        else:
            out.append(f"{group['name']} {group['top']} {group['bottom']} {group['model']} "
                       f"l={group['l']} w={group['w']} m={count}")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        print("usage: python3 -m lethe extraction IN OUT", file=sys.stderr)
        return 2
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        text = merge(source.read_text())
    except (OSError, ValueError) as error:
        print(f"{source}: {error}", file=sys.stderr)
        return 1
    target.write_text(f"* generated by python3 -m lethe extraction from {source.name}\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
