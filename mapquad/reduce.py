"""Reduce an extracted cell netlist the way a PEX netlister does before simulation.

Magic writes every drawn finger and mirror copy as its own device. Two rules,
both exact for the circuit at nominal values, shrink that list:

  parallel   devices of one kit model in one subcircuit, on the same nets and with
             the same parameters, become one device with m = the sum of their m;
             the npn13G2 of a doubler pair (PAIR_CELLS) never, whatever their nets.
             A MOS is the same device with drain and source exchanged, so its nets
             are put in one order, its ad/as and pd/ps along, before they are
             compared. MOS copies that differ only in their junctions' areas and
             perimeters (an outer strip against a shared one) merge too, each
             junction given the m-weighted mean: the kit's junction model scales
             its charge and current with area and perimeter, so the sums on each
             net, and with them the junctions, stay as drawn.
  shorted    a device with every terminal on one net (a dummy tied off) carries no
             current and holds no charge that any other node sees: it is dropped.

A merge changes the mismatch draws. The kit draws a MOS's delvto and factuo
over sqrt(m w l), so one device with m = n spreads as the sum of n separate
copies does (its 4 nm and 2 nm draws of width and length are not scaled,
which is small at these sizes). An npn13G2 draws one area factor (10 %, one
sigma) an instance, whatever its Nx or m, so n copies merged share one draw:
their sum spreads 10 % where n separate copies spread 10/sqrt(n) %, which is
pessimistic, and no copy differs from another. A pair's units are therefore
never merged: each keeps its own draw, and the pair the imbalance it has on
silicon. In the drawn cells the merges are MOS alone: the bias generator's
mirror copies and the fingers of its output device and emitter switch, and
each doubler's mode-switch fingers. The buffer's six kit cells reach this
already as one Nx = 6 device from the extraction, with one draw as in the
schematic.

Wiring capacitors, resistors and every other line are written as they are.

    python3 -m mapquad.reduce IN.spice OUT.spice
"""

import sys

from .errors import MeasurementError

# kit devices that the rules may touch, with their terminal count
TERMINALS = {
    "sg13_lv_nmos": 4,
    "sg13_lv_pmos": 4,
    "sg13_hv_nmos": 4,
    "sg13_hv_pmos": 4,
    "npn13g2": 4,
}
MOS = {name for name in TERMINALS if "mos" in name}
# subcircuits whose npn13g2 are a push-push pair's units
PAIR_CELLS = ("mq_dbl1", "mq_dbl2")
# per-side parameters of a MOS, exchanged with its drain and source
SIDES = (("ad", "as"), ("pd", "ps"))
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text, line):
    """A SPICE number with its scale suffix."""
    lowered = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if lowered.endswith(suffix):
            head, factor = lowered[: -len(suffix)], SCALE[suffix]
            break
    else:
        head, factor = lowered, 1.0
    try:
        return float(head) * factor
    except ValueError:
        raise MeasurementError(f"line {line}: {text!r} is not a number") from None


class Device:
    def __init__(self, name, nets, model, params, number):
        self.name, self.nets, self.model, self.number = name, nets, model, number
        self.params = params
        self.m = 1.0
        if "m" in params:
            value = params.pop("m")
            try:
                self.m = float(value)
            except ValueError:
                raise MeasurementError(f"line {number}: m={value} is not a number") from None

    def key(self, subckt):
        nets, params = list(self.nets), dict(self.params)
        if self.model in MOS:
            # which junction values are given is part of the key; their values are not
            for name in JUNCTIONS:
                if name in params:
                    params[name] = "given"
            if nets[2] < nets[0]:
                nets[0], nets[2] = nets[2], nets[0]
                for drain, source in SIDES:
                    if drain in params or source in params:
                        params[drain], params[source] = params.get(source), params.get(drain)
        return (subckt, self.model, tuple(nets), tuple(sorted(params.items())))

    def absorb(self, other):
        """Take a parallel copy in: m adds up, and a MOS's junctions become the m-weighted mean."""
        if self.model in MOS:
            turned = other.nets[0] != self.nets[0]
            for drain, source in SIDES:
                for mine, theirs in ((drain, source), (source, drain)) if turned else ((drain, drain), (source, source)):
                    if mine in self.params:
                        total = number(self.params[mine], self.number) * self.m
                        total += number(other.params[theirs], other.number) * other.m
                        self.params[mine] = f"{total / (self.m + other.m):.10g}"
        self.m += other.m

    def line(self):
        words = [self.name, *self.nets, self.model]
        words += [f"{key}={value}" for key, value in self.params.items()]
        if self.m != 1.0:
            words.append(f"m={self.m:g}")
        return " ".join(words)


def parse_device(words, number):
    """A kit device of TERMINALS from an X line, or None for any other line."""
    models = [index for index, word in enumerate(words) if word.lower() in TERMINALS]
    if not models:
        return None
    index = models[0]
    model = words[index].lower()
    if index != 1 + TERMINALS[model]:
        raise MeasurementError(f"line {number}: {model} with {index - 1} nets, expected {TERMINALS[model]}")
    params = {}
    for word in words[index + 1:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise MeasurementError(f"line {number}: parameter {word!r} is not key=value")
        params[key.lower()] = value
    return Device(words[0], words[1:index], words[index], params, number)


def reduce_netlist(text):
    """The reduced netlist, and counts of devices merged and dropped."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise MeasurementError("continuation lines are not read: join them first")
    out, kept, merged, dropped = [], {}, 0, 0
    subckt = None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if subckt is not None:
                raise MeasurementError(f"line {number}: .subckt inside {subckt}")
            subckt = words[1]
        elif words and words[0].lower() == ".ends":
            if subckt is None:
                raise MeasurementError(f"line {number}: .ends outside a subcircuit")
            subckt = None
        elif words and words[0][0] in "Xx":
            device = parse_device(words, number)
            if device is not None:
                if subckt is None:
                    raise MeasurementError(f"line {number}: device outside a subcircuit")
                if len(set(device.nets)) == 1:
                    dropped += 1
                    continue
                # a pair's unit is keyed by its own name, so no other device matches it
                unit = subckt.lower() in PAIR_CELLS and device.model.lower() == "npn13g2"
                key = (subckt, device.name) if unit else device.key(subckt)
                if key in kept:
                    kept[key].absorb(device)
                    merged += 1
                    continue
                kept[key] = device
                out.append(device)
                continue
        out.append(line)
    if subckt is not None:
        raise MeasurementError(f"subcircuit {subckt} has no .ends")
    if not kept:
        raise MeasurementError("no kit device found: not an extracted cell netlist")
    text = "\n".join(item.line() if isinstance(item, Device) else item for item in out) + "\n"
    return text, merged, dropped


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m mapquad.reduce IN.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = argv
    try:
        with open(source) as handle:
            text, merged, dropped = reduce_netlist(handle.read())
    except (OSError, MeasurementError) as error:
        print(f"{source}: {error}", file=sys.stderr)
        return 1
    header = f"* reduced by mapquad.reduce from {source}: {merged} parallel devices merged, {dropped} shorted dropped\n"
    with open(target, "w") as handle:
        handle.write(header + text)
    print(f"{target}: {merged} merged, {dropped} dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
