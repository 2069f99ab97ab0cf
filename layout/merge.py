"""Merge parallel MOS fingers of an extracted netlist"""
import argparse
import re
import sys

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
AREAS = ("ad", "as", "pd", "ps")
# The kit's MOS subcircuit replaces an area at or below 1e-50 with one computed from w
LEAST_AREA = 1e-18
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


class MergeError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"'{text}' is not a number")
    number = float(match.group(1))
    suffix = match.group(2)
    return number * UNITS[suffix.lower()] if suffix else number


def is_mos(fields):
    """Whether a netlist line, split into fields, is an instance of a kit MOS."""
    return len(fields) >= 6 and fields[0].lower().startswith("x") and bool(MOS.match(fields[5]))


def parse_mos(fields, line_number):
    """Split a MOS instance into its pins, model and parameters."""
    if len(fields) < 6:
        raise MergeError(f"line {line_number}: a MOS needs four pins and a model")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        if field.count("=") != 1:
            raise MergeError(f"line {line_number}: '{field}' is not a parameter")
        key, text = field.split("=")
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"line {line_number}: {name} has no {key}")
    for key in AREAS:
        params[key] = value(params.get(key, "0"))
    if params.get("ng", "1") not in ("1", "1.0"):
        raise MergeError(f"line {line_number}: {name} has ng={params['ng']}, not one finger")
    count = round(value(params.pop("m", "1")))
    return name, drain, gate, source, bulk, model, params, count


def merge(text):
    """Return the netlist with each device's parallel fingers as one instance with m."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not read")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError("no .ends in the netlist")

    # Group fingers by model, gate, bulk, the unordered pair of diffusion nets and the other sizes
    groups = {}
    order = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not is_mos(fields):
            order.append(line)
            continue
        name, drain, gate, source, bulk, model, params, count = parse_mos(fields, number)
        first, second = sorted((drain, source))
        sizes = tuple(sorted((key, text) for key, text in params.items() if key not in AREAS))
        key = (model, gate, bulk, first, second, sizes)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "first": [0.0, 0.0], "second": [0.0, 0.0]}
            order.append(key)
        group = groups[key]
        group["count"] += count

        # Put each finger's area and perimeter on the net it belongs to
        if drain == first:
            sides = (("ad", "pd"), ("as", "ps"))
        else:
            sides = (("as", "ps"), ("ad", "pd"))
        width = value(params["w"])
        for target, (area, perimeter) in zip(("first", "second"), sides):
            group[target][0] += params[area] * count
            # PSP takes the gate edge (w) off each finger's perimeter and clips the rest at zero,
            # so a finger that Magic left at zero adds no STI edge and must not take w off the others
            group[target][1] += max(params[perimeter], width) * count

    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        model, gate, bulk, first, second, sizes = item
        group = groups[item]
        count = group["count"]
        first_area, first_perimeter = group["first"]
        second_area, second_perimeter = group["second"]

        # Share a diffusion that both sides name between drain and source
        if first == second:
            first_area = second_area = (first_area + second_area) / 2
            first_perimeter = second_perimeter = (first_perimeter + second_perimeter) / 2
        areas = {
            "ad": max(first_area / count, LEAST_AREA),
            "pd": first_perimeter / count,
            "as": max(second_area / count, LEAST_AREA),
            "ps": second_perimeter / count,
        }
        params = " ".join(f"{key}={text}" for key, text in sizes)
        geometry = " ".join(f"{key}={areas[key]:.10g}" for key in AREAS)
        out.append(f"{group['name']} {first} {gate} {second} {bulk} {model} {geometry} "
                   f"{params} m={count}")
    return "\n".join(out) + "\n"


def explicit(text):
    """Return the netlist unmerged, with every zero MOS area raised to the least area."""
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if is_mos(fields):
            parse_mos(fields, number)
            for index, field in enumerate(fields[6:], 6):
                key, text_value = field.split("=")
                if key.lower() in ("ad", "as") and value(text_value) <= 1e-50:
                    fields[index] = f"{key}={LEAST_AREA:g}"
            line = " ".join(fields)
        out.append(line)
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="Magic's netlist")
    parser.add_argument("target", help="the merged netlist")
    parser.add_argument("--explicit", action="store_true",
                        help="keep every finger and only make zero areas explicit")
    args = parser.parse_args()

    try:
        with open(args.source) as stream:
            text = stream.read()
        result = explicit(text) if args.explicit else merge(text)
    except (OSError, MergeError) as error:
        print(f"merge: FAILED: {args.source}: {error}", file=sys.stderr)
        return 1

    def count(netlist):
        return sum(1 for line in netlist.splitlines() if is_mos(line.split()))

    with open(args.target, "w") as stream:
        stream.write(f"* written by layout/merge.py from {args.source}\n")
        stream.write(result)
    print(f"merge: {args.source}: {count(text)} MOS fingers as {count(result)} instances "
          f"in {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
