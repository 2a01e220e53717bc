import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([0-9][A-Za-z0-9_]*)|(\S))")
BINARY = (("or", ("|", "+")), ("and", ("&", "*")), ("xor", ("^",)))  # loosest first
SYMBOLS = (("L", "H", "-", "R", "F", "~R", "~F"), ("L", "H", "-"), ("L", "H", "N", "X", "-"))  # input, current, next
LEVELS = {"L": 0, "H": 1}
BOTH_RULES = {"L": lambda value: 0, "H": lambda value: 1, "N": lambda value: value,
              "T": lambda value: _negate(value), "X": lambda value: None}
SETTLE_PASSES = 8  # level-only passes after an event before the storage is taken to oscillate


class LogicError(Exception):
    pass


# EXPRESSIONS

class Expr:
    def __init__(self, text, tree, names):
        self.text = text
        self.tree = tree
        self.names = frozenset(names)

    def value(self, levels):
        """0 or 1, or None when the result depends on a name whose level is unknown."""
        missing = sorted(self.names - set(levels))
        if missing:
            raise LogicError(f"{self.text!r} needs a level for {', '.join(missing)}")
        unknown = sorted(name for name in self.names if levels[name] is None)
        results = set()
        for guess in itertools.product((0, 1), repeat=len(unknown)):
            results.add(_evaluate(self.tree, {**levels, **dict(zip(unknown, guess))}))
            if len(results) > 1:
                return None
        return results.pop()


def _evaluate(tree, levels):
    kind = tree[0]
    if kind == "name":
        return 1 if levels[tree[1]] else 0
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - _evaluate(tree[1], levels)
    left, right = _evaluate(tree[1], levels), _evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def parse(text):
    if not isinstance(text, str):
        raise LogicError(f"function {text!r} is not text")
    tokens, position = [], 0
    while text[position:].strip():
        match = TOKEN.match(text, position)
        name, number, symbol = match.groups()
        if number is not None and number not in ("0", "1"):
            raise LogicError(f"function {text!r}: {number!r} is neither a name nor 0 or 1")
        if symbol is not None and symbol not in "!'()&*|+^":
            raise LogicError(f"function {text!r}: unknown character {symbol!r}")
        tokens.append(("name", name) if name else ("constant", int(number)) if number else (symbol,))
        position = match.end()
    parser = _Parser(text, tokens)
    tree = parser.binary(0)
    if parser.position != len(tokens):
        parser.fail()
    return Expr(text, tree, [token[1] for token in tokens if token[0] == "name"])


class _Parser:
    def __init__(self, text, tokens):
        self.text = text
        self.tokens = tokens
        self.position = 0

    def fail(self):
        where = f"at token {self.position + 1}" if self.position < len(self.tokens) else "at its end"
        raise LogicError(f"function {self.text!r} is garbled {where}")

    def peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else None

    def take(self):
        self.position += 1
        return self.tokens[self.position - 1]

    def binary(self, level):
        if level == len(BINARY):
            return self.negation()
        kind, symbols = BINARY[level]
        tree = self.binary(level + 1)
        # An operand straight after another is an implied and.
        while self.peek() in symbols or kind == "and" and self.peek() in ("name", "constant", "!", "("):
            if self.peek() in symbols:
                self.take()
            tree = (kind, tree, self.binary(level + 1))
        return tree

    def negation(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.negation())
        tree = self.operand()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def operand(self):
        kind = self.peek()
        if kind in ("name", "constant"):
            return self.take()
        if kind != "(":
            self.fail()
        self.take()
        tree = self.binary(0)
        if self.peek() != ")":
            self.fail()
        self.take()
        return tree


# STORAGE

def _negate(value):
    return None if value is None else 1 - value


def _merge(results):
    return tuple(values[0] if len(set(values)) == 1 else None for values in zip(*results))


def _rows(text, inputs, internal):
    rows = []
    for row in text.replace("\\", " ").split(","):
        fields = [field.split() for field in row.split(":")]
        if [len(field) for field in fields] != [inputs, internal, internal]:
            raise LogicError(f"statetable row {row.strip()!r} needs {inputs} input, {internal} current and "
                             f"{internal} next values")
        strangers = [symbol for field, allowed in zip(fields, SYMBOLS) for symbol in field if symbol not in allowed]
        if strangers:
            raise LogicError(f"statetable row {row.strip()!r}: {strangers[0]!r} is not a statetable value there")
        rows.append(tuple(tuple(field) for field in fields))
    return rows


def _matches(symbol, level, changing):
    if symbol == "-":
        return True
    event = ("R" if level else "F") if changing else ("H" if level else "L")
    if symbol.startswith("~"):
        return symbol[1:] != event
    return symbol == event


class Machine:
    def __init__(self, inputs, outputs, ff=None, latch=None, statetable=None):
        if [ff, latch, statetable].count(None) != 2:
            raise LogicError("a cell needs exactly one of ff, latch and statetable")
        self.inputs = list(inputs)
        self.functions = {}
        if statetable is not None:
            self.kind = "statetable"
            self.table_inputs = list(_entry(statetable, "inputs", "statetable"))
            self.variables = list(_entry(statetable, "internal", "statetable"))
            self.rows = _rows(_entry(statetable, "table", "statetable"), len(self.table_inputs), len(self.variables))
        else:
            self.kind, group = ("ff", ff) if ff is not None else ("latch", latch)
            needed = ("clocked_on", "next_state") if ff is not None else ("enable", "data_in")
            self.variables = list(_entry(group, "variables", self.kind))
            if len(self.variables) != 2:
                raise LogicError(f"{self.kind} needs two variables, not {self.variables}")
            for key in (*needed, "clear", "preset"):
                if key in needed or group.get(key):
                    self.functions[key] = parse(_entry(group, key, self.kind))
            self.clear_preset = (group.get("clear_preset_var1"), group.get("clear_preset_var2"))
            if any(setting not in (None, *BOTH_RULES) for setting in self.clear_preset):
                raise LogicError(f"clear_preset_var1 and 2 {self.clear_preset} must be among {' '.join(BOTH_RULES)}")
        names = self.inputs + self.variables
        if len(set(names)) != len(names):
            raise LogicError(f"inputs and variables {names} repeat a name")
        self.outputs = {pin: parse(text) for pin, text in outputs.items()}
        used = [(expr.text, expr.names) for expr in [*self.functions.values(), *self.outputs.values()]]
        if statetable is not None:
            used.append(("statetable inputs", set(self.table_inputs)))
        for text, found in used:
            strangers = sorted(set(found) - set(names))
            if strangers:
                raise LogicError(f"{text!r} uses {strangers[0]}, which is neither an input nor a variable")

    # EVENTS

    def power_up(self, levels):
        if set(levels) != set(self.inputs) or any(levels[pin] not in (0, 1) for pin in self.inputs):
            raise LogicError(f"power-up needs every input of {self.inputs} at 0 or 1, not {levels}")
        state = {**{pin: levels[pin] for pin in self.inputs}, **dict.fromkeys(self.variables)}
        return self._settle(self._pass(None, state, None))

    def step(self, state, pin, level):
        if pin not in self.inputs or level not in (0, 1):
            raise LogicError(f"{pin} to {level!r} is not an input event of this cell")
        if state[pin] == level:
            raise LogicError(f"{pin} is already at {level}")
        return self._settle(self._pass(state, {**state, pin: level}, pin))

    def output(self, state, pin=None):
        if pin is None:
            if len(self.outputs) != 1:
                raise LogicError(f"name one of the outputs {sorted(self.outputs)}")
            pin, = self.outputs
        if pin not in self.outputs:
            raise LogicError(f"{pin} is not an output")
        return self.outputs[pin].value(state)

    def trace(self, levels, events):
        states = [self.power_up(levels)]
        for pin, level in events:
            states.append(self.step(states[-1], pin, level))
        return states

    def _settle(self, state):
        for _ in range(SETTLE_PASSES):
            following = self._pass(state, state, None)
            if following == state:
                return state
            state = following
        raise LogicError(f"the storage does not settle with the inputs at {[state[pin] for pin in self.inputs]}")

    def _pass(self, before, after, pin):
        """One pass of the storage rules, taken for every guess at the unknown storage and merged."""
        unknown = [name for name in self.variables if after[name] is None]
        results = []
        for guess in itertools.product((0, 1), repeat=len(unknown)):
            fill = dict(zip(unknown, guess))
            old = None if before is None else {**before, **fill}
            rule = self._table if self.kind == "statetable" else self._group
            results.append(rule(old, {**after, **fill}, pin))
        return {**after, **dict(zip(self.variables, _merge(results)))}

    def _group(self, old, new, pin):
        current = first, second = tuple(new[name] for name in self.variables)
        functions = self.functions
        if self.kind == "ff":
            clock = functions["clocked_on"]
            if old is not None and clock.value(old) == 0 and clock.value(new) == 1:
                first = functions["next_state"].value(old)
                second = _negate(first)
        elif functions["enable"].value(new) == 1:
            first = functions["data_in"].value(new)
            second = _negate(first)
        clear, preset = (self._asserted(new, key) for key in ("clear", "preset"))
        if clear and preset:
            # Both rules apply only on entry, so T toggles once and not at every later event.
            if old is not None and self._asserted(old, "clear") and self._asserted(old, "preset"):
                return current
            if None in self.clear_preset:
                raise LogicError("clear and preset are both asserted, so clear_preset_var1 and clear_preset_var2 "
                                 "must be given")
            return tuple(BOTH_RULES[setting](value) for setting, value in zip(self.clear_preset, current))
        if clear:
            return 0, 1
        if preset:
            return 1, 0
        return first, second

    def _asserted(self, levels, key):
        return key in self.functions and self.functions[key].value(levels) == 1

    def _table(self, old, new, pin):
        current = tuple(new[name] for name in self.variables)
        chosen = []
        for symbols, present, following in self.rows:
            inputs = all(_matches(symbol, new[name], name == pin) for symbol, name in zip(symbols, self.table_inputs))
            if inputs and all(symbol == "-" or LEVELS[symbol] == value for symbol, value in zip(present, current)):
                chosen.append(tuple(LEVELS.get(symbol, value if symbol == "N" else None)
                                    for symbol, value in zip(following, current)))
        return _merge(chosen) if chosen else current

    # SEARCH

    def _explore(self):
        """Every state reachable from power-up, in breadth-first order, with the first sequence that reaches it."""
        found = {}
        queue = []
        for combination in itertools.product((0, 1), repeat=len(self.inputs)):
            levels = dict(zip(self.inputs, combination))
            state = self.power_up(levels)
            found[self._key(state)] = (state, levels, [])
            queue.append(state)
        for state in queue:
            _, levels, events = found[self._key(state)]
            for pin in self.inputs:
                following = self.step(state, pin, 1 - state[pin])
                if self._key(following) not in found:
                    found[self._key(following)] = (following, levels, events + [(pin, following[pin])])
                    queue.append(following)
        return found

    def path(self, start, target, out=None):
        """The first shortest list of input events [(pin, level)] that takes the held state start to the inputs of
        target {pin: level} with the output at out (either where None), in breadth-first order of the inputs."""
        if set(target) != set(self.inputs) or any(target[pin] not in (0, 1) for pin in self.inputs):
            raise LogicError(f"a target needs every input of {self.inputs} at 0 or 1, not {target}")
        if any(start.get(name) is None for name in self.inputs + self.variables):
            raise LogicError(f"a start needs every input and variable known, not {start}")
        found = {self._key(start): []}
        queue = [start]
        for state in queue:
            events = found[self._key(state)]
            if all(state[pin] == target[pin] for pin in self.inputs) and (out is None or self.output(state) == out):
                return events
            for pin in self.inputs:
                following = self.step(state, pin, 1 - state[pin])
                if self._key(following) not in found:
                    found[self._key(following)] = events + [(pin, following[pin])]
                    queue.append(following)
        wanted = "" if out is None else f" with the output at {out}"
        raise LogicError(f"no input sequence takes {start} to {target}{wanted}")

    def _key(self, state):
        return tuple(state[name] for name in self.inputs + self.variables)

    def stable_states(self):
        known = [state for state, _, _ in self._explore().values()
                 if all(state[name] is not None for name in self.variables)]
        return sorted(known, key=self._key)

    def reach(self, target, out=None):
        if set(target) != set(self.inputs) or any(target[pin] not in (0, 1) for pin in self.inputs):
            raise LogicError(f"a target needs every input of {self.inputs} at 0 or 1, not {target}")
        if out not in (None, 0, 1):
            raise LogicError(f"an output target is 0 or 1, not {out!r}")
        for state, levels, events in self._explore().values():
            if all(state[pin] == target[pin] for pin in self.inputs) and (out is None or self.output(state) == out):
                return levels, events
        wanted = "" if out is None else f" with the output at {out}"
        raise LogicError(f"no input sequence reaches {target}{wanted}")


def _entry(group, key, what):
    if key not in group:
        raise LogicError(f"{what} needs {key}")
    return group[key]
