"""Merge the parallel fingers of a capacitance-only extracted netlist into one instance each.

Fingers that share model, length, finger width and all four nets become one instance with
m and mult both set to the finger count: m multiplies the current and the capacitances, and
the kit's models divide the threshold mismatch by sqrt(W * L * mult), so one draw stands for
the mean of the fingers' draws. Junction areas and perimeters are the fingers' means, so their
totals are kept. Capacitors and every other line pass through unchanged."""

import argparse
import sys

GEOMETRY = ("ad", "as", "pd", "ps")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def parse_device(line):
    fields = line.split()
    if len(fields) < 6:
        raise ValueError(f"a device needs four nets and a model: {line}")
    params = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        if not value:
            raise ValueError(f"cannot read '{field}' in: {line}")
        params[key.lower()] = value
    return fields[1:5], fields[5], params


def merge(lines):
    """The netlist's lines with each group of parallel fingers written once, where its first finger stood."""
    out, groups = [], {}
    for line in lines:
        if not line[:1] in ("X", "x"):
            out.append(line)
            continue
        (drain, gate, source, body), model, params = parse_device(line)
        count = int(params.pop("m", 1))
        if "mult" in params:
            raise ValueError(f"a device already carries mult: {line}")
        key = (model, gate, body, tuple(sorted((drain, source))), params["w"], params["l"])
        if key not in groups:
            groups[key] = {"nets": (drain, gate, source, body), "count": 0,
                           "sums": dict.fromkeys(GEOMETRY, 0.0),
                           "rest": {k: v for k, v in params.items() if k not in GEOMETRY}}
            out.append(key)
        group = groups[key]
        group["count"] += count
        swapped = drain != group["nets"][0]
        for field in GEOMETRY:
            group["sums"][SWAP[field] if swapped else field] += float(params.get(field, 0.0)) * count
    result = []
    index = 0
    for item in out:
        if isinstance(item, str):
            result.append(item)
            continue
        group = groups[item]
        count = group["count"]
        sizes = " ".join(f"{field}={group['sums'][field] / count:.6g}" for field in GEOMETRY)
        rest = " ".join(f"{key}={value}" for key, value in group["rest"].items())
        result.append(f"XM{index} {' '.join(group['nets'])} {item[0]} {rest} {sizes} mult={count} m={count}")
        index += 1
    return result


def port_order(lines, schematic):
    """The .subckt line put in the schematic's port order; both must hold the same ports."""
    header = [line.split() for line in schematic if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise ValueError("the schematic must hold exactly one subcircuit")
    name, ports = header[0][1], header[0][2:]
    result = []
    for line in lines:
        fields = line.split()
        if line.lower().startswith(".subckt"):
            if fields[1] != name or sorted(fields[2:]) != sorted(ports):
                raise ValueError(f"the layout's ports {fields[2:]} are not the schematic's {ports}")
            line = " ".join([fields[0], name] + ports)
        result.append(line)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="netlist extracted by Magic, one finger a device")
    parser.add_argument("target")
    parser.add_argument("--schematic", required=True, help="the cell's schematic, for its port order")
    args = parser.parse_args(argv)
    try:
        lines = open(args.source).read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ValueError(f"{args.source}: no subcircuit")
        merged = port_order(merge(lines), open(args.schematic).read().splitlines())
    except (OSError, ValueError, KeyError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    open(args.target, "w").write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
