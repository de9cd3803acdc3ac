# ------------------------------------------------------------------------------
# reduce.py
# Parallel fingers of the extracted core merged
# ------------------------------------------------------------------------------
# Magic writes every finger and every dummy of the drawn core as a device of
# its own, about 600 in all, where the schematic has about 40 instances, and
# the benches then spend most of their time evaluating them. Fingers that share
# all four nets, model, W and L become one device with mult = m = N: m
# multiplies the current and the junctions, and mult divides the kit's
# threshold mismatch by sqrt(N), which is what N fingers with draws of their
# own give (m alone would keep one finger's sigma). A dummy with all four
# terminals on one net carries nothing and is left out. Every capacitor,
# resistor and net stays as Magic wrote it.
#
# usage: reduce.py EXTRACTED.spice REDUCED.spice

import sys
from collections import OrderedDict

JUNCTION  = ("ad", "as", "pd", "ps")
MULTIPLY  = ("m", "mult")
SUFFIX    = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
             "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ReduceError(Exception):
    pass


# ==============================================================================
# Parsing
# ==============================================================================
def number(text):
    """SPICE number with an optional scale suffix."""
    low = text.lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if low.endswith(suffix):
            try:
                return float(low[:-len(suffix)]) * SUFFIX[suffix]
            except ValueError:
                break
    try:
        return float(low)
    except ValueError:
        raise ReduceError(f"not a number: {text!r}") from None


def logical_lines(text):
    """Lines with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ReduceError("continuation line before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def is_mos(tokens):
    return (tokens[0][:1].upper() in ("X", "M") and len(tokens) > 5
            and ("__nfet" in tokens[5] or "__pfet" in tokens[5]))


def parse_mos(line):
    tokens = line.split()
    name, drain, gate, source, body, model = tokens[:6]
    params = OrderedDict()
    for item in tokens[6:]:
        key, sep, value = item.partition("=")
        if not sep or not key or not value:
            raise ReduceError(f"{name}: parameter {item!r} is not key=value")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise ReduceError(f"{name}: no {key}")
    numbers = {key: number(value) for key, value in params.items()}
    return name, [drain, gate, source, body], model, params, numbers


# ==============================================================================
# Merging
# ==============================================================================
def merge_devices(lines):
    """Reduced device lines and counts, for the lines of one subcircuit body."""
    groups = OrderedDict()
    dropped = 0
    fingers = 0
    for line in lines:
        name, nets, model, params, numbers = parse_mos(line)
        drain, gate, source, body = nets
        if drain == gate == source == body:
            dropped += 1
            continue
        count = numbers.get("m", 1.0)
        if numbers.get("mult", count) != count:
            raise ReduceError(f"{name}: mult and m differ")
        junction = {key: numbers.get(key, 0.0) for key in JUNCTION}
        if source < drain:
            drain, source = source, drain
            junction["ad"], junction["as"] = junction["as"], junction["ad"]
            junction["pd"], junction["ps"] = junction["ps"], junction["pd"]
        rest = tuple((key, value) for key, value in params.items()
                     if key not in JUNCTION + MULTIPLY)
        key = (drain, gate, source, body, model, rest)
        if key not in groups:
            groups[key] = {"name": name, "count": 0.0,
                           "junction": dict.fromkeys(JUNCTION, 0.0)}
        group = groups[key]
        group["count"] += count
        for item in JUNCTION:
            group["junction"][item] += count * junction[item]
        fingers += 1

    out = []
    for (drain, gate, source, body, model, rest), group in groups.items():
        count = group["count"]
        fields = [group["name"], drain, gate, source, body, model]
        fields += [f"{key}={group['junction'][key] / count:.6g}" for key in JUNCTION]
        fields += [f"{key}={value}" for key, value in rest]
        if count != 1:
            fields += [f"mult={count:g}", f"m={count:g}"]
        out.append(" ".join(fields))
    return out, fingers, dropped


def reduce_netlist(text):
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ReduceError("no .subckt in the netlist")
    body, mos, out = [], [], []
    total = kept = dropped = 0
    inside = False
    for line in lines:
        low = line.lower()
        tokens = line.split()
        if low.startswith(".subckt"):
            if inside:
                raise ReduceError("nested .subckt")
            inside = True
            out.append(line)
            continue
        if low.startswith(".ends"):
            if not inside:
                raise ReduceError(".ends without .subckt")
            merged, fingers, gone = merge_devices(mos)
            out += merged + body + [line]
            total += fingers + gone
            kept += len(merged)
            dropped += gone
            body, mos, inside = [], [], False
            continue
        if inside and tokens and is_mos(tokens):
            mos.append(line)
        elif inside:
            body.append(line)
        else:
            out.append(line)
    if inside:
        raise ReduceError("no .ends after the last .subckt")
    head = (f"* reduced by layout/reduce.py from Magic's extraction: "
            f"{total} MOS devices, {kept} after merging, {dropped} shorted dummies left out")
    return "\n".join([head] + out) + "\n", (total, kept, dropped)


# ==============================================================================
# Command line
# ==============================================================================
def main(argv):
    if len(argv) != 3:
        print("usage: reduce.py EXTRACTED.spice REDUCED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text, (total, kept, dropped) = reduce_netlist(handle.read())
    except (OSError, ReduceError) as error:
        print(f"reduce.py: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(text)
    print(f"reduce.py: {total} MOS devices, {kept} after merging, {dropped} dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
