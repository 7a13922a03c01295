"""Merge the identical parallel fingers of an extracted netlist into one instance each, with m."""

import argparse
import sys
from pathlib import Path

SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class BadNetlist(Exception):
    pass


def logical_lines(text):
    """Netlist lines with their + continuations joined, each with the number of its first physical line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if raw.startswith("+"):
            if not lines:
                raise BadNetlist(f"line {number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((number, raw))
    return lines


def parse_device(number, line):
    """A four-terminal subcircuit instance: name, drain, gate, source, body, model and its parameters."""
    words = line.split()
    nets = [word for word in words[1:] if "=" not in word]
    settings = [word for word in words[1:] if "=" in word]
    if len(nets) != 5 or words[1:6] != nets:
        raise BadNetlist(f"line {number}: expected four nets and a model before the parameters: {line}")
    parameters = {}
    for setting in settings:
        key, _, value = setting.partition("=")
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise BadNetlist(f"line {number}: {setting} is not a number") from None
    for key in ("w", "l"):
        if key not in parameters:
            raise BadNetlist(f"line {number}: no {key}")
    drain, gate, source, body, model = nets
    return words[0], drain, gate, source, body, model, parameters


def group_key(drain, gate, source, body, model, parameters):
    """Fingers with drain and source exchanged are the same device once their junction areas are exchanged too."""
    shape = {key: value for key, value in parameters.items() if key != "m"}
    if source < drain:
        drain, source = source, drain
        shape = {SWAPPED.get(key, key): value for key, value in shape.items()}
    return (model, drain, gate, source, body, tuple(sorted((key, f"{value:.6g}") for key, value in shape.items())))


def merge(text):
    """The netlist with each set of identical parallel devices written once, with m, where its first finger was."""
    devices = {}
    order = []
    for number, line in logical_lines(text):
        if line[:1] in ("X", "x"):
            name, drain, gate, source, body, model, parameters = parse_device(number, line)
            key = group_key(drain, gate, source, body, model, parameters)
            if key not in devices:
                devices[key] = [name, drain, gate, source, body, model, parameters, 0.0]
                order.append(("device", key))
            devices[key][7] += parameters.get("m", 1.0)
        else:
            order.append(("text", line))
    out = []
    for kind, item in order:
        if kind == "text":
            out.append(item)
            continue
        name, drain, gate, source, body, model, parameters, count = devices[item]
        settings = " ".join(f"{key}={value:.6g}" for key, value in parameters.items() if key != "m")
        multiple = f" m={count:.6g}" if count != 1 else ""
        out.append(f"{name} {drain} {gate} {source} {body} {model} {settings}{multiple}")
    return "\n".join(out) + "\n"


def count_devices(text):
    return sum(1 for _, line in logical_lines(text) if line[:1] in ("X", "x"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text = args.netlist.read_text()
        merged = merge(text)
    except (OSError, BadNetlist) as problem:
        print(f"merge_fingers: {problem}", file=sys.stderr)
        return 1
    if count_devices(text) == 0:
        print(f"merge_fingers: {args.netlist} holds no devices", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(merged)
    print(f"merge_fingers: {count_devices(text)} devices into {count_devices(merged)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
