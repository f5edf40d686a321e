# ============================================================================
# merge_fingers.py   Joins the extracted core's MOS fingers into devices
# ============================================================================
# Magic writes every gate finger as its own device, which multiplies the
# PSP instances and the simulation time several times over. Fingers with the
# same model, length and four nets are joined into one device with the summed
# width, junction areas and perimeters and ng set to the finger count. Every
# other line, the wiring capacitance included, is copied unchanged.

import re
import sys
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class NetlistError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"short device line: {line!r}")
    name, drain, gate, source, bulk, model = words[:6]
    params = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise NetlistError(f"parameter without a value in {name}: {word!r}")
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{name} has no {key}")
    for text in params.values():
        value(text)
    return name, drain, gate, source, bulk, model, params


def merge(text):
    """Returns the netlist with parallel fingers joined, and the device counts before and after."""
    out, groups, order = [], {}, []
    before = 0
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 6 and line[:1] in "xX" and words[5] in MOS:
            before += 1
            name, drain, gate, source, bulk, model, params = parse_mos(line)
            low, high = sorted((drain, source))
            flipped = (drain, source) != (low, high)
            fixed = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("ng",)))
            key = (model, gate, bulk, low, high, fixed)
            fingers = int(value(params.get("ng", "1")))
            sums = {k: value(params.get(k, "0")) for k in SUMMED}
            if flipped:
                sums["ad"], sums["as"] = sums["as"], sums["ad"]
                sums["pd"], sums["ps"] = sums["ps"], sums["pd"]
            if key not in groups:
                groups[key] = {"name": name, "fingers": 0, **{k: 0.0 for k in SUMMED}}
                order.append(key)
                out.append(key)
            group = groups[key]
            group["fingers"] += fingers
            for k in SUMMED:
                group[k] += sums[k]
        else:
            out.append(line)

    text_out = []
    for item in out:
        if isinstance(item, tuple):
            model, gate, bulk, low, high, fixed = item
            group = groups[item]
            extra = " ".join(f"{k}={v}" for k, v in fixed)
            text_out.append(
                f"{group['name']} {low} {gate} {high} {bulk} {model} w={group['w']:.6g} "
                f"ng={group['fingers']} ad={group['ad']:.6g} as={group['as']:.6g} "
                f"pd={group['pd']:.6g} ps={group['ps']:.6g} {extra}".rstrip())
        else:
            text_out.append(item)
    return "\n".join(text_out) + "\n", before, len(order)


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = (Path(a) for a in arguments)
    try:
        merged, before, after = merge(source.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    target.write_text(merged)
    print(f"merge_fingers: {before} MOS fingers joined into {after} devices in {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
