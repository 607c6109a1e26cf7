#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

# Drain and source of these models may be exchanged together with their own areas, perimeters and
# squares. In every bin of the kit's cards cgdo equals cgso and cgdl equals cgsl, rdsmod is 0, and the
# drain-side junction and GISL terms are not given, so they take the other side's values; the exchange
# is exact. The 5 V, 20 V and ESD devices are left out, as the drain-extended ones are asymmetric.
SYMMETRIC = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_hvt",
}
DRAIN_SOURCE = [("ad", "as"), ("pd", "ps"), ("nrd", "nrs")]

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)


class MergeError(ValueError):
    pass


def number(text):
    found = NUMBER.fullmatch(text)
    if not found:
        return None
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1)


class Device:
    def __init__(self, line, where):
        words = line.split()
        plain = [n for n, word in enumerate(words) if "=" not in word]
        if len(plain) < 4 or plain != list(range(len(plain))):
            raise MergeError(f"{where}: a device needs a name, two or more nets and a model before its parameters: {line}")
        self.name, self.nets, self.model = words[0], words[1:len(plain) - 1], words[len(plain) - 1]
        self.words = words[:len(plain)]
        self.params = {}
        for word in words[len(plain):]:
            key, _, value = word.partition("=")
            key = key.lower()
            if not key or not value:
                raise MergeError(f"{where}: cannot read the parameter '{word}' in: {line}")
            if key in self.params:
                raise MergeError(f"{where}: {key} is given twice in: {line}")
            self.params[key] = value
        self.texts = words[len(plain):]
        if self.model.lower() in SYMMETRIC and len(self.nets) != 4:
            raise MergeError(f"{where}: {self.model} needs drain, gate, source and bulk: {line}")

    def sizes(self, params):
        values = {key: (number(value), "") if number(value) is not None else (0.0, value.lower())
                  for key, value in params.items()}
        return tuple(sorted(values.items()))

    def key(self):
        """The same for every device that can share one instance with this one."""
        lowered = [net.lower() for net in self.nets]
        own = (self.model.lower(), tuple(lowered), self.sizes(self.params))
        if self.model.lower() not in SYMMETRIC:
            return own
        drain, gate, source, bulk = lowered
        mirrored = dict(self.params)
        for drain_side, source_side in DRAIN_SOURCE:
            for key, other in ((drain_side, source_side), (source_side, drain_side)):
                if other in self.params:
                    mirrored[key] = self.params[other]
                else:
                    mirrored.pop(key, None)
        return min(own, (self.model.lower(), (source, gate, drain, bulk), self.sizes(mirrored)))

    def text(self, count):
        if count == 1:
            return " ".join(self.words + self.texts)
        m = number(self.params.get("m", "1"))
        mult = number(self.params.get("mult", "1"))
        if m is None or mult is None:
            raise MergeError(f"{self.name}: cannot read its m or mult")
        kept = [word for word in self.texts if word.split("=")[0].lower() not in ("m", "mult")]
        # mult scales the kit's mismatch to the whole device, as for the fingers that were apart
        return " ".join(self.words + kept + [f"m={m * count:g}", f"mult={mult * count:g}"])


def joined(lines):
    """Lines with each continuation joined to the one before it."""
    whole = []
    for number_, line in enumerate(lines, 1):
        if line.startswith("+"):
            if not whole:
                raise MergeError(f"line {number_}: a continuation with nothing before it")
            whole[-1] = (whole[-1][0], whole[-1][1] + " " + line[1:].strip())
        else:
            whole.append((number_, line.rstrip()))
    return whole


def merge(text, cell=None):
    """The netlist with parallel identical devices as one instance each, and the instance counts."""
    lines = joined(text.splitlines())
    opened = [n for n, (_, line) in enumerate(lines) if line.lower().startswith(".subckt")]
    closed = [n for n, (_, line) in enumerate(lines) if line.lower().startswith(".ends")]
    if len(opened) != 1 or len(closed) != 1 or closed[0] < opened[0]:
        raise MergeError("the netlist needs exactly one .subckt and one .ends after it")
    top = lines[opened[0]][1].split()
    if len(top) < 3:
        raise MergeError(f"line {lines[opened[0]][0]}: a .subckt needs a name and ports")
    if cell is not None and top[1].lower() != cell.lower():
        raise MergeError(f"the netlist holds .subckt {top[1]}, not {cell}")

    head, body, tail = lines[:opened[0] + 1], lines[opened[0] + 1:closed[0]], lines[closed[0]:]
    for where, line in head[:-1] + tail[1:]:
        if line.strip() and not line.startswith("*") and not line.lower().startswith(".global"):
            raise MergeError(f"line {where}: only comments and .global may stand outside the .subckt: {line}")

    # DEVICES AND CAPACITORS
    groups, order = {}, []
    capacitors = {}
    for where, line in body:
        if not line.strip() or line.startswith("*"):
            continue
        letter = line[0].upper()
        if letter == "X":
            device = Device(line, f"line {where}")
            key = device.key()
            if key not in groups:
                groups[key] = [device, 0]
                order.append(("device", key))
            groups[key][1] += 1
        elif letter == "C":
            words = line.split()
            value = number(words[3]) if len(words) == 4 else None
            if value is None or value < 0:
                raise MergeError(f"line {where}: a capacitor needs two nets and a value in farads: {line}")
            pair = tuple(sorted(net.lower() for net in words[1:3]))
            if pair not in capacitors:
                capacitors[pair] = [words, 0.0, 0]
                order.append(("capacitor", pair))
            capacitors[pair][1] += value
            capacitors[pair][2] += 1
        elif letter == "R":
            if len(line.split()) != 4 or number(line.split()[3]) is None:
                raise MergeError(f"line {where}: a resistor needs two nets and a value in ohms: {line}")
            order.append(("line", line))
        else:
            raise MergeError(f"line {where}: not a device, capacitor or resistor: {line}")
    if not groups:
        raise MergeError("the netlist holds no device")

    # WRITING
    out = [line for _, line in head[:1]] + ["* parallel identical devices merged into one instance each"]
    out += [line for _, line in head[1:]]
    for kind, item in order:
        if kind == "device":
            device, count = groups[item]
            out.append(device.text(count))
        elif kind == "capacitor":
            words, farads, count = capacitors[item]
            out.append(" ".join(words) if count == 1 else f"{words[0]} {words[1]} {words[2]} {farads:.9g}")
        else:
            out.append(item)
    out += [line for _, line in tail]
    counts = {"devices": sum(count for _, count in groups.values()), "instances": len(groups),
              "capacitors": sum(count for *_, count in capacitors.values()), "capacitors_merged": len(capacitors)}
    return "\n".join(out) + "\n", counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel identical devices of a flat extraction into one instance with m.")
    parser.add_argument("netlist", help="flat netlist from signoff extract")
    parser.add_argument("merged", help="netlist to write")
    parser.add_argument("--cell", help="the .subckt that the netlist must hold")
    args = parser.parse_args(argv)
    try:
        try:
            text = Path(args.netlist).read_text()
        except OSError as error:
            raise MergeError(f"cannot read {args.netlist}: {error.strerror}") from None
        merged, counts = merge(text, args.cell)
    except MergeError as error:
        print(f"merge.py: {args.netlist}: {error}", file=sys.stderr)
        return 1
    Path(args.merged).write_text(merged)
    print(f"{args.merged}: {counts['devices']} devices as {counts['instances']} instances, "
          f"{counts['capacitors']} wiring capacitors as {counts['capacitors_merged']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
