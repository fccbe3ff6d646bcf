import itertools
import re
from collections import deque
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")
ROW_INPUT = {"H": 1, "L": 0, "-": None}
ROW_NEXT = {"H": 1, "L": 0, "N": None}


class LogicError(Exception):
    pass


class Expression:
    """A Liberty boolean function: ! and ' for not, & * and a space for and, | + for or, ^ for xor."""

    def __init__(self, text):
        self.text = text
        self.tokens = []
        for match in TOKEN.finditer(text):
            name, constant, other = match.groups()
            if name:
                self.tokens.append(("name", name))
            elif constant:
                self.tokens.append(("const", int(constant)))
            elif other and not other.isspace():
                if other not in "!'&*|+^()":
                    raise LogicError(f"'{text}': cannot read '{other}'")
                self.tokens.append(("op", other))
        if not self.tokens:
            raise LogicError("an empty function")
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise LogicError(f"'{text}': unexpected '{self.tokens[self.position][1]}'")
        self.names = sorted({value for kind, value in self.tokens if kind == "name"})

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self._take()
            elif not (kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "("))):
                return node
            node = ("and", node, self._not())

    def _not(self):
        if self._peek() == ("op", "!"):
            self._take()
            return ("not", self._not())
        node = self._atom()
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        kind, value = self._take()
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                raise LogicError(f"'{self.text}': a '(' is not closed")
            return node
        raise LogicError(f"'{self.text}': expected a pin name, a constant or '('")

    def __call__(self, values):
        return self._evaluate(self.tree, values)

    def _evaluate(self, node, values):
        kind = node[0]
        if kind == "name":
            if node[1] not in values:
                raise LogicError(f"'{self.text}': {node[1]} is not an input")
            return values[node[1]]
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self._evaluate(node[1], values)
        left, right = self._evaluate(node[1], values), self._evaluate(node[2], values)
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    input_edge: str
    output_edge: str
    side: tuple           # the other inputs' values, in the order of Logic.inputs without pin
    path: tuple           # input vectors from the start vector up to the one before the edge


class Logic:
    """A cell's behaviour: outputs as functions of the inputs, or as next-state tables that may hold."""

    def __init__(self, name, inputs, functions=None, tables=None, precharge=None):
        self.name = name
        self.inputs = list(inputs)
        self.functions = {output: Expression(text) for output, text in (functions or {}).items()}
        self.tables = {output: self._rows(output, rows) for output, rows in (tables or {}).items()}
        self.outputs = sorted([*self.functions, *self.tables])
        self.precharge = Expression(precharge) if precharge else None
        for output, expression in self.functions.items():
            unknown = set(expression.names) - set(self.inputs)
            if unknown:
                raise LogicError(f"{name}: the function of {output} names {', '.join(sorted(unknown))}, which are not inputs")
        if self.precharge and set(self.precharge.names) - set(self.inputs):
            raise LogicError(f"{name}: precharge names a pin that is not an input")
        for output in self.tables:
            for vector in self.vectors():
                self.next_value(output, vector, 0)

    @classmethod
    def from_options(cls, name, options):
        """Reads the [logic] table of a cell's options, with the input pins of its [pins] table."""
        logic = options.get("logic")
        if not logic:
            raise LogicError(f"{name}: the options have no [logic] table")
        pins = options.get("pins", {})
        inputs = logic.get("inputs") or [pin for pin, direction in pins.items() if direction == "input"]
        missing = [pin for pin in inputs if pins.get(pin) != "input"]
        if missing:
            raise LogicError(f"{name}: {', '.join(missing)} in [logic] inputs is not an input of [pins]")
        result = cls(name, inputs, logic.get("function"), logic.get("table"), logic.get("precharge"))
        undeclared = [pin for pin in result.outputs if pins.get(pin) != "output"]
        if undeclared:
            raise LogicError(f"{name}: {', '.join(undeclared)} in [logic] is not an output of [pins]")
        return result

    def _rows(self, output, rows):
        parsed = []
        for row in rows:
            before, colon, after = row.partition(":")
            symbols, result = before.split(), after.strip()
            if not colon or len(symbols) != len(self.inputs) or result not in ROW_NEXT \
                    or any(symbol not in ROW_INPUT for symbol in symbols):
                raise LogicError(f"{self.name}: cannot read the row '{row}' of {output} "
                                 f"({len(self.inputs)} inputs of H, L or -, then ':' and H, L or N)")
            parsed.append((tuple(ROW_INPUT[symbol] for symbol in symbols), ROW_NEXT[result], row))
        return parsed

    def vectors(self):
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    def named(self, vector):
        return dict(zip(self.inputs, vector))

    def next_value(self, output, vector, present):
        """The output after the inputs settle at vector, from the present value; None where a row holds it."""
        if output in self.functions:
            return self.functions[output](self.named(vector))
        results = {result for pattern, result, _ in self.tables[output]
                   if all(want is None or want == bit for want, bit in zip(pattern, vector))}
        if not results:
            raise LogicError(f"{self.name}: no row of {output} covers {self._spell(vector)}")
        if len(results) > 1:
            raise LogicError(f"{self.name}: the rows of {output} disagree at {self._spell(vector)}")
        result = results.pop()
        return present if result is None else result

    def holds(self, output, vector):
        if output in self.functions:
            return False
        return any(result is None and all(want is None or want == bit for want, bit in zip(pattern, vector))
                   for pattern, result, _ in self.tables[output])

    def _spell(self, vector):
        return " ".join(f"{pin}={bit}" for pin, bit in zip(self.inputs, vector))

    def settle(self, vector, state):
        return tuple(self.next_value(output, vector, present) for output, present in zip(self.outputs, state))

    def start(self):
        """The first input vector, all low where possible, at which no output holds."""
        for vector in sorted(self.vectors(), key=lambda vector: (sum(vector), vector)):
            if not any(self.holds(output, vector) for output in self.outputs):
                return vector, self.settle(vector, (0,) * len(self.outputs))
        raise LogicError(f"{self.name}: no input vector sets every output, so the cell has no known start")

    def may_change(self, vector, index):
        """Whether input index may switch at vector; while precharge is false, other inputs only rise."""
        if self.precharge is None or self.precharge(self.named(vector)):
            return True
        if self.inputs[index] in self.precharge.names:
            return True
        return vector[index] == 0

    def reachable(self):
        """Every (vector, state) reached from the start by legal single-input changes, with its path."""
        start = self.start()
        paths = {start: (start[0],)}
        queue = deque([start])
        while queue:
            node = queue.popleft()
            vector, state = node
            for index in range(len(self.inputs)):
                if not self.may_change(vector, index):
                    continue
                changed = vector[:index] + (1 - vector[index],) + vector[index + 1:]
                following = (changed, self.settle(changed, state))
                if following not in paths:
                    paths[following] = paths[node] + (changed,)
                    queue.append(following)
        return paths

    def arcs(self):
        """Every input edge that moves an output, once for each side state, by the shortest path there."""
        found = {}
        for (vector, state), path in sorted(self.reachable().items(), key=lambda item: (len(item[1]), item[0])):
            for index, pin in enumerate(self.inputs):
                if not self.may_change(vector, index):
                    continue
                changed = vector[:index] + (1 - vector[index],) + vector[index + 1:]
                after = self.settle(changed, state)
                for output, before_value, after_value in zip(self.outputs, state, after):
                    if before_value == after_value:
                        continue
                    side = vector[:index] + vector[index + 1:]
                    arc = Arc(pin, output, "rise" if changed[index] else "fall",
                              "rise" if after_value else "fall", side, path)
                    found.setdefault((pin, output, arc.input_edge, arc.output_edge, side), arc)
        return list(found.values())

    def states(self):
        """The reachable (vector, state) pairs: the leakage states."""
        return sorted(self.reachable())

    def combinational(self):
        """Whether every output is a function of the inputs over the reachable states."""
        seen = {}
        for vector, state in self.reachable():
            if seen.setdefault(vector, state) != state:
                return False
        return True

    def truth(self, output):
        """Vectors at which output is 1, over the reachable states."""
        index = self.outputs.index(output)
        return sorted({vector for vector, state in self.reachable() if state[index]})

    def side_pins(self, pin):
        return [name for name in self.inputs if name != pin]

    def unateness(self, pin, output):
        edges = {(arc.input_edge, arc.output_edge) for arc in self.arcs() if arc.pin == pin and arc.output == output}
        if edges and all(rise == out for rise, out in edges):
            return "positive_unate"
        if edges and all(rise != out for rise, out in edges):
            return "negative_unate"
        return "non_unate"


def cover(names, ones, dont_care=()):
    """A sum of products over names that is 1 exactly on ones (vectors of 0 and 1), by prime implicants."""
    width = len(names)
    ones, dont_care = set(ones), set(dont_care) - set(ones)
    if not ones:
        return "0"
    if len(ones | dont_care) == 2 ** width:
        return "1"
    terms = {tuple(vector) for vector in ones | dont_care}
    primes = set()
    while terms:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(terms, key=str), 2):
            differ = [i for i in range(width) if first[i] != second[i]]
            if len(differ) == 1 and None not in (first[differ[0]], second[differ[0]]):
                merged.add(first[:differ[0]] + (None,) + first[differ[0] + 1:])
                used.update((first, second))
        primes |= terms - used
        terms = merged

    def covers(term, vector):
        return all(bit is None or bit == value for bit, value in zip(term, vector))

    chosen = []
    left = set(ones)
    while left:
        best = max(sorted(primes, key=lambda term: (sum(bit is None for bit in term), str(term)), reverse=True),
                   key=lambda term: sum(covers(term, vector) for vector in left))
        chosen.append(best)
        left = {vector for vector in left if not covers(best, vector)}

    def spell(term):
        return " & ".join(name if bit else f"!{name}" for name, bit in zip(names, term) if bit is not None)

    return " | ".join(spell(term) for term in sorted(chosen, key=lambda term: [(-1 if b is None else b) for b in term], reverse=True))
