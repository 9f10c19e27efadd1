# Magic writes every finger as a device of its own, which doubles the benches' time. Parallel fingers
# become one device with ng fingers and summed junction areas, which the kit's model takes as given.
import re
import sys
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def parse_device(line):
    words = line.split()
    if len(words) < 6 or words[5] not in MODELS:
        return None
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"unreadable parameter {word!r} in {words[0]}")
        values[key.lower()] = value
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in values:
            raise NetlistError(f"{words[0]} has no {key}")
    if values.get("ng", "1") != "1" or "m" in values:
        raise NetlistError(f"{words[0]} is already a multi-finger device")
    return {"name": words[0], "drain": words[1], "gate": words[2], "source": words[3], "bulk": words[4],
            "model": words[5], "values": values}


def merge(lines):
    """Merged netlist lines; each group takes the name and the place of its first finger."""
    groups, order, out = {}, [], []
    for line in lines:
        device = parse_device(line) if line[:1] in "Xx" else None
        if device is None:
            out.append(line)
            continue
        values = device["values"]
        extra = tuple(sorted((key, value) for key, value in values.items()
                             if key not in ("w", "ad", "as", "pd", "ps")))
        key = (device["model"], device["gate"], device["bulk"], frozenset((device["drain"], device["source"])), extra)
        if key not in groups:
            groups[key] = {"first": device, "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "ng": 0}
            order.append(key)
            out.append(key)
        group = groups[key]
        swapped = device["drain"] != group["first"]["drain"]
        group["w"] += number(values["w"])
        group["ng"] += 1
        for own, other in (("ad", "as"), ("pd", "ps")):
            group[own] += number(values[other if swapped else own])
            group[other] += number(values[own if swapped else other])
    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        first = group["first"]
        rest = " ".join(f"{key}={value}" for key, value in item[4])
        merged.append(f"{first['name']} {first['drain']} {first['gate']} {first['source']} {first['bulk']} "
                      f"{first['model']} w={group['w']:.6g} ng={group['ng']} ad={group['ad']:.6g} as={group['as']:.6g} "
                      f"pd={group['pd']:.6g} ps={group['ps']:.6g} {rest}".rstrip())
    return merged


def main():
    if len(sys.argv) != 3:
        raise NetlistError("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines = source.read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in Magic's netlist")
    merged = merge(lines)
    target.write_text("\n".join(merged) + "\n")
    print(f"{source.name}: {transistors(lines)} transistor fingers merged into {transistors(merged)} devices")


def transistors(lines):
    return sum(1 for line in lines if line[:1] in "Xx" and len(line.split()) > 5 and line.split()[5] in MODELS)


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
