"""Merge the parallel fingers of an extracted netlist"""

import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

MAX_FINGERS = 48
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class NetlistError(ValueError):
    """An extracted netlist that cannot be merged."""


def parse_number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    value = float(match.group(1))
    suffix = match.group(2)
    return value * SUFFIX[suffix.lower()] if suffix else value


def format_number(value):
    return f"{value:.6g}"


def join_lines(text):
    """Return the netlist's logical lines, with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line, number):
    """Return (name, nodes, model, params) of a MOS instance line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0] not in "xX":
        return None
    models = [index for index, field in enumerate(fields) if "fet" in field and "=" not in field]
    if not models:
        return None
    index = models[0]
    if index != 5:
        raise NetlistError(f"line {number}: a MOS instance needs four nodes before its model")
    params = {}
    for field in fields[index + 1:]:
        if "=" not in field:
            raise NetlistError(f"line {number}: '{field}' is not a parameter")
        key, value = field.split("=", 1)
        params[key.lower()] = parse_number(value, f"line {number}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"line {number}: the MOS instance has no {key}")
    return fields[0], fields[1:5], fields[index], params


def merge(text, max_fingers=MAX_FINGERS):
    """Return the netlist text with parallel MOS fingers merged into instances of at most max_fingers."""
    lines = join_lines(text)

    # Collect fingers and the junctions of every node
    groups = defaultdict(list)
    order = []
    area = defaultdict(float)
    perimeter = defaultdict(float)
    width_on = defaultdict(float)
    kept = []
    for number, line in enumerate(lines, start=1):
        parsed = parse_mos(line, number)
        if parsed is None:
            kept.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = parsed
        first, second = sorted((drain, source))
        key = (model, gate, bulk, first, second, params["l"], params["w"] / params.get("nf", 1))
        if key not in groups:
            order.append(key)
        groups[key].append(params["w"])
        for node, prefix in ((drain, "d"), (source, "s")):
            area[node] += params.get(f"a{prefix}", 0.0)
            perimeter[node] += params.get(f"p{prefix}", 0.0)
            width_on[node] += params["w"]
    if not order:
        raise NetlistError("the netlist holds no MOS instance")

    # Write each group as equal instances, sharing every node's junctions by width
    merged = []
    for number, key in enumerate(order):
        model, gate, bulk, first, second, length, finger = key
        count = len(groups[key])
        pieces = math.ceil(count / max_fingers)
        for piece in range(pieces):
            fingers = count // pieces + (1 if piece < count % pieces else 0)
            width = finger * fingers
            share = {node: width / width_on[node] for node in (first, second)}
            if first == second:
                share[first] /= 2
            merged.append(
                f"XM{number}_{piece} {first} {gate} {second} {bulk} {model}"
                f" ad={format_number(area[first] * share[first])} pd={format_number(perimeter[first] * share[first])}"
                f" as={format_number(area[second] * share[second])} ps={format_number(perimeter[second] * share[second])}"
                f" w={format_number(width)} l={format_number(length)} nf={fingers}")

    # Put the merged instances where the subcircuit ends
    out = []
    placed = False
    for line in kept:
        if line.strip().lower().startswith(".ends") and not placed:
            out.extend(merged)
            placed = True
        out.append(line)
    if not placed:
        raise NetlistError("the netlist has no .ends line")
    return "\n".join(out) + "\n", sum(len(fingers) for fingers in groups.values()), len(merged)


def geometry(text, cell):
    """Return {(model, gate, bulk, drain and source, l, finger w): sorted finger counts} of a subcircuit's MOS instances.

    Dummies with gate, drain and source on one net are left out, because
    the schematic does not list the drawn ones.
    """
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise NetlistError(f"no {cell} subcircuit")
    shapes = defaultdict(list)
    for number, line in enumerate(join_lines(body.group(0)), start=1):
        parsed = parse_mos(line, number)
        if parsed is None:
            continue
        _, (drain, gate, source, bulk), model, params = parsed
        if drain == gate == source:
            continue
        fingers = round(params.get("nf", 1))
        key = (model.lower(), gate, bulk, tuple(sorted((drain, source))), round(params["l"], 4),
               round(params["w"] / fingers, 4))
        shapes[key].append(fingers)
    return {key: sorted(counts) for key, counts in shapes.items()}


def compare(merged, schematic, cell):
    """Return the differences in finger geometry between a merged extraction and its schematic."""
    drawn, drawn_in_schematic = geometry(merged, cell), geometry(schematic, cell)
    differences = []
    for key in sorted(set(drawn) | set(drawn_in_schematic)):
        model, gate, bulk, nets, length, finger = key
        where = f"{model} gate {gate} on {'/'.join(nets)}, bulk {bulk}, L {length:g}, finger W {finger:g}"
        ours, theirs = drawn.get(key), drawn_in_schematic.get(key)
        if ours != theirs:
            differences.append(f"{where}: drawn fingers {ours or 'none'}, schematic fingers {theirs or 'none'}")
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(prog="merge_fingers", description=__doc__)
    parser.add_argument("source", help="extracted netlist")
    parser.add_argument("output", help="merged netlist to write")
    parser.add_argument("--max-fingers", type=int, default=MAX_FINGERS,
                        help=f"most fingers in one instance (default {MAX_FINGERS})")
    parser.add_argument("--schematic", help="schematic whose instances the merged ones must match, finger by finger")
    parser.add_argument("--cell", default="okalo_core", help="subcircuit compared with --schematic")
    args = parser.parse_args(argv)
    try:
        text = Path(args.source).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        print(f"merge_fingers: cannot read {args.source}: {error}", file=sys.stderr)
        return 1
    try:
        merged, fingers, instances = merge(text, args.max_fingers)
    except NetlistError as error:
        print(f"merge_fingers: {args.source}: {error}", file=sys.stderr)
        return 1
    header = (f"* Written by scripts/merge_fingers.py from {args.source}: "
              f"{fingers} MOS fingers merged into {instances} instances\n")
    Path(args.output).write_text(header + merged, encoding="ascii")
    print(f"merge_fingers: {fingers} fingers into {instances} instances, written to {args.output}")

    # Compare the merged instances with the schematic's
    if args.schematic:
        try:
            differences = compare(merged, Path(args.schematic).read_text(encoding="ascii"), args.cell)
        except (OSError, UnicodeDecodeError, NetlistError) as error:
            print(f"merge_fingers: cannot compare with {args.schematic}: {error}", file=sys.stderr)
            return 1
        for line in differences:
            print(f"merge_fingers: {line}", file=sys.stderr)
        if differences:
            print(f"merge_fingers: {len(differences)} device groups differ from {args.schematic}", file=sys.stderr)
            return 1
        print(f"merge_fingers: every instance matches {args.schematic} in width, length and finger count")
    return 0


if __name__ == "__main__":
    sys.exit(main())
