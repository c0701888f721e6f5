# Finger merge of an extracted netlist

import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(fields, line_number):
    name, drain, gate, source, body, model = fields[:6]
    params = {}
    for item in fields[6:]:
        key, _, value = item.partition("=")
        if not value:
            raise ValueError(f"line {line_number}: parameter without a value: {item}")
        params[key.lower()] = value
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise ValueError(f"line {line_number}: {name} has no {key}")
    return {"name": name, "d": drain, "g": gate, "s": source, "b": body, "model": model, "params": params}


def merge(devices):
    groups = {}
    order = []
    for device in devices:
        params = device["params"]
        extra = tuple(sorted((k, v) for k, v in params.items() if k not in ("w", "ad", "as", "pd", "ps", "ng")))
        ends = tuple(sorted((device["d"], device["s"])))
        finger = round(number(params["w"]) / int(params.get("ng", "1")), 12)
        key = (device["model"], device["g"], device["b"], ends, finger, extra)
        if key not in groups:
            groups[key] = {"d": ends[0], "s": ends[1], "g": device["g"], "b": device["b"],
                           "model": device["model"], "extra": extra,
                           "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        group = groups[key]

        # keep each finger's drain area on the side that the merged device calls drain
        flipped = device["d"] != group["d"]
        drain_side, source_side = ("ad", "pd"), ("as", "ps")
        if flipped:
            drain_side, source_side = source_side, drain_side
        group["w"] += number(params["w"])
        group["ng"] += int(params.get("ng", "1"))
        group["ad"] += number(params[drain_side[0]])
        group["pd"] += number(params[drain_side[1]])
        group["as"] += number(params[source_side[0]])
        group["ps"] += number(params[source_side[1]])
    return [groups[key] for key in order]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = sys.argv[1], sys.argv[2]
    try:
        lines = open(source).read().splitlines()
    except OSError as error:
        sys.exit(f"error: {error}")

    # split the MOS fingers from the lines kept as they are
    kept, devices, dummies = [], [], 0
    for line_number, line in enumerate(lines, 1):
        fields = line.split()
        if line.startswith("+"):
            sys.exit(f"error: line {line_number}: continuation lines are not read")
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in MOS:
            device = parse_mos(fields, line_number)
            if device["d"] == device["g"] == device["s"]:
                dummies += 1
                continue
            devices.append(device)
        else:
            kept.append(line)
    ends = [i for i, line in enumerate(kept) if line.lower().startswith(".ends")]
    if len(ends) != 1 or not devices:
        sys.exit(f"error: {source} is not one subcircuit with MOS devices")

    # write the merged devices before .ends
    merged = merge(devices)
    body = []
    for index, group in enumerate(merged):
        extra = " ".join(f"{k}={v}" for k, v in group["extra"])
        body.append(f"XM{index} {group['d']} {group['g']} {group['s']} {group['b']} {group['model']} "
                    f"w={group['w'] * 1e6:.6g}u ng={group['ng']} ad={group['ad'] * 1e12:.6g}p "
                    f"as={group['as'] * 1e12:.6g}p pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u {extra}")
    kept[ends[0]:ends[0]] = body
    with open(target, "w") as handle:
        handle.write(f"* written by layout/merge_fingers.py from {source}\n")
        handle.write("\n".join(kept) + "\n")
    print(f"{source}: {len(devices)} fingers in {len(merged)} devices, {dummies} shorted dummies left out, "
          f"written to {target}")


if __name__ == "__main__":
    main()
