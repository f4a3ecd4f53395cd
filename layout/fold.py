#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}


class NetlistError(Exception):
    pass


def number(text, where):
    lowered = text.strip().lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if lowered.endswith(suffix):
            head, scale = lowered[:-len(suffix)], SCALE[suffix]
            break
    else:
        head, scale = lowered, 1.0
    try:
        return float(head) * scale
    except ValueError:
        raise NetlistError(f"{where}: {text!r} is not a number") from None


def cards(text, source):
    """Lines with their continuations joined, each with the line number where it starts."""
    joined = []
    for index, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{source}: line {index} continues nothing")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((index, line.rstrip()))
    return joined


class Device:
    def __init__(self, fields, where):
        if len(fields) < 6:
            raise NetlistError(f"{where}: a MOS card needs four nets, a model and its sizes")
        self.name = fields[0]
        self.drain, self.gate, self.source, self.body = fields[1:5]
        self.model = fields[5]
        self.params = {}
        for item in fields[6:]:
            key, equals, value = item.partition("=")
            if not equals:
                raise NetlistError(f"{where}: {item!r} is not a parameter")
            self.params[key.lower()] = value
        for key in ("w", "l"):
            if key not in self.params:
                raise NetlistError(f"{where}: no {key} on {self.name}")
        number(self.params["w"], where)
        if number(self.params.get("ng", "1"), where) != 1 or number(self.params.get("m", "1"), where) != 1:
            raise NetlistError(f"{where}: {self.name} is already folded, and Magic writes one finger a card")
        self.copies = 1
        self.swapped = self.drain > self.source
        junction = {key: number(self.params.get(key, "0"), where) for key in ("ad", "as", "pd", "ps")}
        if self.swapped:
            junction["ad"], junction["as"] = junction["as"], junction["ad"]
            junction["pd"], junction["ps"] = junction["ps"], junction["pd"]
        self.junction = junction
        rest = tuple(sorted((key, value) for key, value in self.params.items()
                            if key not in ("ng", "m", "ad", "as", "pd", "ps")))
        self.key = (self.model.lower(), min(self.drain, self.source), max(self.drain, self.source), self.gate,
                    self.body, rest)

    def absorb(self, other):
        self.copies += 1
        for key in self.junction:
            self.junction[key] += other.junction[key]

    def card(self):
        # The kit's model gives an ng-finger device one finger's outer gate fringe, so a finger set is written
        # as m copies of one finger, which keeps a fringe on every finger. The junctions are shared out evenly.
        low, high = self.key[1], self.key[2]
        share = {key: value / self.copies for key, value in self.junction.items()}
        rest = dict(self.key[5])
        sizes = [f"w={rest.pop('w')}", f"l={rest.pop('l')}", "ng=1", f"m={self.copies}",
                 f"ad={share['ad'] * 1e12:.6g}p", f"as={share['as'] * 1e12:.6g}p",
                 f"pd={share['pd'] * 1e6:.6g}u", f"ps={share['ps'] * 1e6:.6g}u"]
        others = [f"{key}={value}" for key, value in rest.items()]
        return " ".join([self.name, low, self.gate, high, self.body, self.model, *sizes, *others])


def fold(text, source="netlist"):
    """The netlist with every set of parallel MOS fingers of one size written as m copies of one finger."""
    if not text.strip():
        raise NetlistError(f"{source}: empty")
    lines = cards(text, source)
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        raise NetlistError(f"{source}: no .subckt")
    if not any(line.lower().startswith(".ends") for _, line in lines):
        raise NetlistError(f"{source}: no .ends, so the netlist is cut short")

    out, devices = [], {}
    for index, line in lines:
        fields = line.split()
        if fields and fields[0][0] in "xX" and len(fields) > 5 and fields[5].lower() in MOS_MODELS:
            device = Device(fields, f"{source}: line {index}")
            if device.key in devices:
                devices[device.key].absorb(device)
                continue
            devices[device.key] = device
            out.append(device)
        else:
            out.append(line)
    return "\n".join(item.card() if isinstance(item, Device) else item for item in out) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Writes Magic's extraction with each set of parallel MOS fingers "
                                                 "as m copies of one finger.")
    parser.add_argument("source", help="flat netlist from signoff extract")
    parser.add_argument("target", help="netlist to write")
    args = parser.parse_args()
    source = Path(args.source)
    try:
        if not source.is_file():
            raise NetlistError(f"{source}: no such file")
        folded = fold(source.read_text(), str(source))
    except (NetlistError, UnicodeDecodeError) as error:
        print(f"fold.py: error: {error}", file=sys.stderr)
        sys.exit(1)
    target = Path(args.target)
    partial = target.with_suffix(".part")
    partial.write_text(folded)
    partial.replace(target)


if __name__ == "__main__":
    main()
