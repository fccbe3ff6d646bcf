"""Completion fan-in of a hand-written block netlist.

The completion tree of done is the part of the fan-in of done that drives nothing else. Every output
port other than done, and every data input of a domino cell (a cell with a CLK pin), must be an input
of that tree, so that done waits for each of them to reach DATA and to return to NULL.
"""

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field

CLOCK = "CLK"
SUPPLY_USES = {"power", "ground"}
KEYWORDS = {"module", "inout", "reg", "assign", "always", "initial", "parameter", "localparam", "defparam",
            "supply0", "supply1", "tri", "wand", "wor", "integer", "generate", "genvar", "function", "task",
            "begin", "end", "specify", "primitive"}
TOKEN = re.compile(r"(?P<space>[ \t\r\f\v]+)|(?P<newline>\n)|(?P<comment>//[^\n]*)|(?P<block>/\*.*?\*/)"
                   r"|(?P<open>/\*)|(?P<word>[A-Za-z_][A-Za-z0-9_$]*)|(?P<number>\d+)|(?P<mark>.)", re.S)
BIT = re.compile(r"(.*)\[(\d+)\]$")


class ReadError(Exception):
    pass


@dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Instance:
    master: str
    inputs: dict = field(default_factory=dict)
    outputs: dict = field(default_factory=dict)
    domino: bool = False


@dataclass
class Completion:
    faults: list
    tree: set = None
    observed: set = field(default_factory=set)
    required: dict = field(default_factory=dict)
    depth: int = None


@dataclass
class Netlist:
    name: str
    ports: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)


def read_lef(paths):
    """Signal and supply pins of every macro, as {macro: {pin: (direction, use)}}."""
    macros = {}
    for path in paths:
        try:
            text = open(path).read()
        except OSError as error:
            raise ReadError(f"{path}: {error.strerror}") from None
        words = [(word, number) for number, line in enumerate(text.splitlines(), 1)
                 for word in line.split("#")[0].split()]
        macro = pin = skip = None
        for index, (word, number) in enumerate(words):
            following = words[index + 1][0] if index + 1 < len(words) else None
            if skip is not None:
                if word == "END" and following == skip:
                    skip = None
            elif macro is None:
                if word == "PROPERTYDEFINITIONS":
                    skip = word
                elif word == "MACRO":
                    if following is None:
                        raise ReadError(f"{path}:{number}: MACRO without a name")
                    if following in macros:
                        raise ReadError(f"{path}:{number}: macro {following} defined twice")
                    macro, macro_line, pins = following, number, {}
            elif pin is None:
                if word == "PIN" and following is not None:
                    pin, pin_line, direction, use = following, number, None, "signal"
                elif word == "END" and following == macro:
                    macros[macro] = pins
                    macro = None
            elif word == "DIRECTION" and following is not None:
                direction = following.lower()
            elif word == "USE" and following is not None:
                use = following.lower()
            elif word == "END" and following == pin:
                if direction is None:
                    raise ReadError(f"{path}:{pin_line}: pin {pin} of {macro} has no DIRECTION")
                pins[pin] = (direction, use)
                pin = None
        if macro is not None:
            raise ReadError(f"{path}:{macro_line}: MACRO {macro} has no END")
    return macros


def tokens(path, text):
    line, last = 1, 1
    for match in TOKEN.finditer(text):
        kind, value = match.lastgroup, match.group()
        if kind == "open":
            raise ReadError(f"{path}:{line}: comment never closed")
        if kind not in ("space", "newline", "comment", "block"):
            yield Token(kind, value, line)
            last = line
        line += value.count("\n")
    yield Token("end", "end of file", last)


class Parser:
    def __init__(self, path, text, macros):
        self.path = path
        self.macros = macros
        self.tokens = list(tokens(path, text))
        self.position = 0
        self.shapes = {}

    def fail(self, message, token=None):
        token = token or self.peek()
        raise ReadError(f"{self.path}:{token.line}: {message}")

    def peek(self):
        return self.tokens[self.position]

    def next(self):
        token = self.peek()
        if token.kind != "end":
            self.position += 1
        return token

    def missing(self, what):
        # a missing token is reported on the line of the one before, not where the next statement starts
        found = self.peek()
        self.fail(f"expected {what}, found '{found.text}'", self.tokens[max(self.position - 1, 0)])

    def expect(self, text, context):
        if self.peek().text != text:
            self.missing(f"'{text}' {context}")
        return self.next()

    def word(self, what):
        if self.peek().kind != "word":
            self.missing(what)
        return self.next()

    def number(self, context):
        if self.peek().kind != "number":
            self.missing(f"a bit number {context}")
        return int(self.next().text)

    def module(self):
        self.expect("module", "at the start")
        netlist = Netlist(self.word("a module name").text)
        header = []
        if self.peek().text == "(":
            self.next()
            if self.peek().text != ")":
                header.append(self.word("a port name"))
                while self.peek().text == ",":
                    self.next()
                    header.append(self.word("a port name"))
            self.expect(")", "after the port list")
        self.expect(";", "after the module header")
        names = {token.text for token in header}

        while self.peek().text != "endmodule":
            token = self.peek()
            if token.kind == "end":
                self.fail(f"no endmodule in {netlist.name}", token)
            if token.text in ("input", "output", "wire"):
                self.declaration(netlist, names)
            elif token.text in KEYWORDS:
                self.fail(f"cannot read '{token.text}' statements", token)
            elif token.kind == "word":
                self.instance(netlist)
            else:
                self.fail(f"cannot read '{token.text}'", token)
        self.next()
        if self.peek().kind != "end":
            self.fail(f"'{self.peek().text}' after endmodule")

        declared = {BIT.sub(r"\1", bit) for bit in netlist.ports}
        for token in header:
            if token.text not in declared:
                self.fail(f"port {token.text} is never declared input or output", token)
        return netlist

    def declaration(self, netlist, header):
        kind = self.next().text
        indices = None
        if self.peek().text == "[":
            self.next()
            msb = self.number("in the range")
            self.expect(":", "in the range")
            lsb = self.number("in the range")
            self.expect("]", "after the range")
            step = 1 if lsb >= msb else -1
            indices = list(range(msb, lsb + step, step))
        names = [self.word("a name")]
        while self.peek().text == ",":
            self.next()
            names.append(self.word("a name"))
        self.expect(";", "after the declaration")

        for token in names:
            name = token.text
            bits = [name] if indices is None else [f"{name}[{index}]" for index in indices]
            if name in self.shapes:
                port = all(bit in netlist.ports for bit in bits)
                if kind != "wire" or self.shapes[name] != indices or not port:
                    self.fail(f"{name} declared twice", token)
                continue
            if kind != "wire":
                if name not in header:
                    self.fail(f"{kind} {name} is not in the port list of {netlist.name}", token)
                for bit in bits:
                    netlist.ports[bit] = kind
            self.shapes[name] = indices

    def net(self):
        token = self.word("a net")
        name = token.text
        if name not in self.shapes:
            self.fail(f"{name} is neither a port nor a declared wire", token)
        indices = self.shapes[name]
        if self.peek().text != "[":
            if indices is not None:
                self.fail(f"{name} is a bus of {len(indices)} bits on a one-bit pin", token)
            return name
        self.next()
        index = self.number(f"after {name}[")
        self.expect("]", "after the bit number")
        if indices is None:
            self.fail(f"{name} is not a bus", token)
        if index not in indices:
            self.fail(f"{name}[{index}] is outside the range of {name}", token)
        return f"{name}[{index}]"

    def instance(self, netlist):
        start = self.next()
        master = start.text
        pins = self.macros.get(master)
        if pins is None:
            self.fail(f"unknown master {master}, defined in none of the LEF files", start)
        name = self.word("an instance name").text
        if name in netlist.instances:
            self.fail(f"instance {name} defined twice", start)
        self.expect("(", f"after {master} {name}")

        connections = {}
        while self.peek().text != ")":
            if self.peek().text != ".":
                self.fail(f"{name}: positional connection; only named ones, .PIN(net), are read")
            self.next()
            pin = self.word("a pin name")
            if pin.text not in pins:
                self.fail(f"{name}: {master} has no pin {pin.text}", pin)
            if pin.text in connections:
                self.fail(f"{name}: pin {pin.text} connected twice", pin)
            self.expect("(", f"after .{pin.text}")
            connections[pin.text] = None if self.peek().text == ")" else self.net()
            self.expect(")", f"after the net of .{pin.text}")
            if self.peek().text != ",":
                break
            self.next()
        self.expect(")", f"after the connections of {name}")
        self.expect(";", f"after the instance {name}")

        instance = Instance(master, domino=CLOCK in pins)
        for pin, (direction, use) in sorted(pins.items()):
            net = connections.get(pin)
            if use in SUPPLY_USES:
                continue
            if direction == "input":
                if net is None:
                    self.fail(f"{name}: input {pin} of {master} is not connected", start)
                instance.inputs[pin] = net
            elif direction == "output":
                if net is not None:
                    instance.outputs[pin] = net
            else:
                self.fail(f"{name}: signal pin {pin} of {master} is {direction}, neither input nor output", start)
        netlist.instances[name] = instance


def read_netlist(path, macros):
    try:
        text = open(path).read()
    except OSError as error:
        raise ReadError(f"{path}: {error.strerror}") from None
    return Parser(path, text, macros).module()


def bit_order(net):
    match = BIT.match(net)
    return (match.group(1), int(match.group(2))) if match else (net, -1)


def joined(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def completion_tree(netlist, drivers, loads, done):
    source = drivers[done][0][0]
    fanin, stack = set(), [source]
    while stack:
        name = stack.pop()
        if name in fanin:
            continue
        fanin.add(name)
        for net in netlist.instances[name].inputs.values():
            stack += [driver for driver, _ in drivers.get(net, []) if driver is not None]

    def escapes(net, tree):
        if net == done:
            return False
        return netlist.ports.get(net) == "output" or any(load not in tree for load, _ in loads[net])

    tree = set(fanin)
    while True:
        leaving = {name for name in tree
                   if any(escapes(net, tree) for net in netlist.instances[name].outputs.values())}
        if not leaving:
            return tree
        tree -= leaving


def depth(netlist, drivers, done):
    """Cells on the longest path from an input to done, or None through a loop."""
    cells, open_ = {}, set()

    def longest(name):
        if name in cells:
            return cells[name]
        if name in open_:
            raise RecursionError
        open_.add(name)
        below = [longest(driver) for net in netlist.instances[name].inputs.values()
                 for driver, _ in drivers.get(net, []) if driver is not None]
        open_.discard(name)
        cells[name] = 1 + max(below, default=0)
        return cells[name]

    try:
        return longest(drivers[done][0][0])
    except RecursionError:
        return None


def check(netlist, done="done"):
    """The completion tree of done, the nets it observes and its faults, one line each."""
    drivers, loads = defaultdict(list), defaultdict(list)
    for port, direction in netlist.ports.items():
        if direction == "input":
            drivers[port].append((None, "input port"))
    for name, instance in netlist.instances.items():
        for pin, net in instance.outputs.items():
            drivers[net].append((name, pin))
        for pin, net in instance.inputs.items():
            loads[net].append((name, pin))

    faults = []
    for net in sorted(drivers, key=bit_order):
        if len(drivers[net]) > 1:
            names = [pin if name is None else f"{name}/{pin}" for name, pin in drivers[net]]
            faults.append(f"{net} has {len(names)} drivers, {joined(names)}")
    if netlist.ports.get(done) != "output":
        faults.append(f"{done} is not an output port of {netlist.name}")
    elif done not in drivers:
        faults.append(f"{done} has no driver")
    if faults:
        return Completion(faults)

    tree = completion_tree(netlist, drivers, loads, done)
    observed = {net for name in tree for net in netlist.instances[name].inputs.values()
                if not any(driver in tree for driver, _ in drivers.get(net, []))}

    required = {port: [] for port, direction in netlist.ports.items() if direction == "output" and port != done}
    for name, instance in netlist.instances.items():
        if instance.domino:
            for pin, net in instance.inputs.items():
                if pin != CLOCK:
                    required.setdefault(net, []).append(f"{name}/{pin}")

    for net in sorted(set(required) - observed, key=bit_order):
        roles = []
        if netlist.ports.get(net) == "output":
            roles.append("is an output")
        if required[net]:
            roles.append(f"drives {joined(sorted(required[net]))}")
        faults.append(f"{net} {' and '.join(roles)} but is not observed by the completion tree of {done}")
    return Completion(faults, tree, observed, required, depth(netlist, drivers, done))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="galder completion")
    parser.add_argument("netlist", help="structural Verilog of one module")
    parser.add_argument("--lef", action="extend", nargs="+", required=True, help="LEF files of the masters")
    parser.add_argument("--done", default="done", help="the output port of the completion tree")
    args = parser.parse_args(argv)
    try:
        netlist = read_netlist(args.netlist, read_lef(args.lef))
    except ReadError as error:
        print(f"galder: {error}", file=sys.stderr)
        return 1

    result = check(netlist, args.done)
    for fault in result.faults:
        print(f"completion: {fault}")
    if result.tree is not None:
        seen = len(result.observed & set(result.required))
        print(f"completion: {seen} of {len(result.required)} required nets observed by the {len(result.tree)} "
              f"instances of the tree of {args.done}; {len(result.required) - seen} missing")
        longest = "a loop" if result.depth is None else f"{result.depth} cells"
        print(f"completion: longest path from an input to {args.done}: {longest}")
    return 1 if result.faults else 0


if __name__ == "__main__":
    sys.exit(main())
