"""Joins the fingers of each drawn transistor in an extracted netlist back into one multi-finger device.

Magic extracts every finger as a transistor of its own, which triples the device count of the drawn MDAC
and costs the whole-circuit run about 40 % more CPU time. Fingers in parallel (same model, gate, bulk, length and
finger width, drain and source either way round) become one device with ng fingers and the summed width
and junction areas, which the kit's model takes as given. Every other line passes unchanged.
"""

import re
import sys
from pathlib import Path

from .units import spice_value

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
SUMMED = ("w", "as", "ad", "ps", "pd")


class MergeError(RuntimeError):
    pass


def number(text, line):
    try:
        return spice_value(text)
    except ValueError:
        raise MergeError(f"unreadable value '{text}' in '{line}'") from None


def parse_mos(line):
    words = line.split()
    if len(words) < 6 or not MOS.match(words[5]):
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"unparsed transistor parameter '{word}' in '{line}'")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"transistor without {key}: '{line}'")
    values = {key: number(params.get(key, "0"), line) for key in SUMMED + ("l", "ng")}
    values["ng"] = values["ng"] or 1.0
    drain, gate, source, bulk = words[1:5]
    if drain > source:
        drain, source = source, drain
        values["as"], values["ad"] = values["ad"], values["as"]
        values["ps"], values["pd"] = values["pd"], values["ps"]
    finger = round(values["w"] / values["ng"] * 1e9)
    key = (words[5].lower(), gate, bulk, drain, source, round(values["l"] * 1e9), finger)
    extra = {k: v for k, v in params.items() if k not in SUMMED + ("l", "ng", "m")}
    if params.get("m", "1") not in ("1", "1.0"):
        raise MergeError(f"a multiplier is not expected in an extraction: '{line}'")
    return words[0], key, values, extra


def merge(text):
    """The netlist with parallel fingers joined; returns (text, devices before, devices after)."""
    out, groups, order, before = [], {}, [], 0
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not expected in Magic's extraction")
    for line in lines:
        parsed = parse_mos(line) if line[:1] in "xX" else None
        if parsed is None:
            if line.lower().startswith(".ends") and order:
                out.extend(device_line(groups[key]) for key in order)
                groups, order = {}, []
            out.append(line)
            continue
        before += 1
        name, key, values, extra = parsed
        if key not in groups:
            groups[key] = {"name": name, "key": key, "values": dict(values), "extra": extra}
            order.append(key)
        else:
            group = groups[key]
            for item in SUMMED + ("ng",):
                group["values"][item] += values[item]
    if order:
        raise MergeError("transistors outside a subcircuit")
    after = sum(1 for line in out if line[:1] in "xX" and parse_mos(line))
    if before and not after:
        raise MergeError("no transistor left after merging")
    return "\n".join(out) + "\n", before, after


def device_line(group):
    model, gate, bulk, drain, source, _, _ = group["key"]
    values = group["values"]
    params = [f"w={values['w']:.6g}", f"l={values['l']:.6g}", f"ng={int(round(values['ng']))}",
              f"as={values['as']:.6g}", f"ad={values['ad']:.6g}", f"ps={values['ps']:.6g}",
              f"pd={values['pd']:.6g}"]
    params += [f"{key}={value}" for key, value in group["extra"].items()]
    return " ".join([group["name"], drain, gate, source, bulk, model] + params)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m sacora.merge EXTRACTED OUT", file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.is_file():
        print(f"merge: {source}: no such file", file=sys.stderr)
        return 1
    try:
        text, before, after = merge(source.read_text())
    except MergeError as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(
        f"* {source.name} with parallel fingers joined by sacora/merge.py (generated, not edited)\n" + text)
    print(f"merge: {before} transistors into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
