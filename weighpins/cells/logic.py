# ----------------------------------------------------------------------------
# logic.py : Liberty functions, side states and pin classes
# ----------------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass, field


class LogicError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


@dataclass(frozen=True)
class Expr:
    op: str
    args: tuple = ()
    name: str = ""

    def value(self, levels):
        if self.op == "var":
            if self.name not in levels:
                raise LogicError(f"no level given for {self.name}")
            return int(levels[self.name])
        if self.op == "const":
            return int(self.name)
        values = [arg.value(levels) for arg in self.args]
        if self.op == "not":
            return 1 - values[0]
        if self.op == "and":
            return int(all(values))
        if self.op == "or":
            return int(any(values))
        if self.op == "xor":
            return values[0] ^ values[1]
        raise LogicError(f"unknown operator {self.op}")

    def names(self):
        if self.op == "var":
            return {self.name}
        found = set()
        for arg in self.args:
            found |= arg.names()
        return found


class _Parser:
    # Liberty precedence, loosest first: | +, & * and juxtaposition, ^, ! and postfix '

    def __init__(self, text):
        self.text = text
        self.tokens = []
        at = 0
        while at < len(text):
            match = _TOKEN.match(text, at)
            if not match or match.end() == at:
                break
            at = match.end()
            if match.group(1):
                self.tokens.append(("name", match.group(1)))
            elif match.group(2):
                self.tokens.append(("const", match.group(2)))
            elif match.group(3).strip():
                self.tokens.append(("op", match.group(3)))
        self.at = 0

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.at += 1
        return token

    def parse(self):
        if not self.tokens:
            raise LogicError(f"empty function {self.text!r}")
        expr = self.parse_or()
        if self.at != len(self.tokens):
            raise LogicError(f"cannot read function {self.text!r} past {self.tokens[self.at][1]!r}")
        return expr

    def parse_or(self):
        terms = [self.parse_and()]
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            terms.append(self.parse_and())
        return terms[0] if len(terms) == 1 else Expr("or", tuple(terms))

    def parse_and(self):
        terms = [self.parse_xor()]
        while True:
            kind, text = self.peek()
            if (kind, text) in (("op", "&"), ("op", "*")):
                self.take()
            elif not (kind in ("name", "const") or (kind, text) in (("op", "!"), ("op", "("))):
                break
            terms.append(self.parse_xor())
        return terms[0] if len(terms) == 1 else Expr("and", tuple(terms))

    def parse_xor(self):
        expr = self.parse_unary()
        while self.peek() == ("op", "^"):
            self.take()
            expr = Expr("xor", (expr, self.parse_unary()))
        return expr

    def parse_unary(self):
        kind, text = self.take()
        if (kind, text) == ("op", "!"):
            expr = Expr("not", (self.parse_unary(),))
        elif (kind, text) == ("op", "("):
            expr = self.parse_or()
            if self.take() != ("op", ")"):
                raise LogicError(f"unbalanced parentheses in {self.text!r}")
        elif kind == "name":
            expr = Expr("var", name=text)
        elif kind == "const":
            expr = Expr("const", name=text)
        else:
            raise LogicError(f"cannot read function {self.text!r} at {text!r}")
        while self.peek() == ("op", "'"):
            self.take()
            expr = Expr("not", (expr,))
        return expr


def parse(text):
    return _Parser(str(text).strip().strip('"')).parse()


# ----------------------------------------------------------------------------
# Cell logic
# ----------------------------------------------------------------------------

@dataclass
class Storage:
    state: str
    inverse: str
    clocked_on: Expr
    next_state: Expr


@dataclass
class CellLogic:
    name: str
    inputs: list
    outputs: dict                   # output pin -> Expr
    three_state: dict = field(default_factory=dict)
    storage: Storage = None
    clocks: list = field(default_factory=list)

    def output_levels(self, levels):
        # z for a disabled three-state output
        found = {}
        for pin, expr in self.outputs.items():
            tri = self.three_state.get(pin)
            found[pin] = "z" if tri is not None and tri.value(levels) else expr.value(levels)
        return found


@dataclass(frozen=True)
class SideState:
    pin: str
    levels: tuple                   # ((name, level), ...) of the other inputs and any stored state
    kind: str                       # switching or held

    def level_map(self):
        return dict(self.levels)

    def label(self):
        return " ".join(f"{name}={level}" for name, level in self.levels) or "-"


def _seen(logic, levels):
    """Outputs as the pin classification sees them: after a clock edge for storage."""
    if logic.storage is None:
        return logic.output_levels(levels)
    stored = dict(levels)
    stored[logic.storage.state] = logic.storage.next_state.value(levels)
    stored[logic.storage.inverse] = 1 - stored[logic.storage.state]
    return logic.output_levels(stored)


def _toggles(logic, pin, levels):
    low = _seen(logic, {**levels, pin: 0})
    high = _seen(logic, {**levels, pin: 1})
    if logic.storage is not None and pin in logic.clocks:
        # a clock edge changes the output when the loaded state differs from next_state
        loaded = logic.output_levels({**levels, pin: 0})
        stored = _seen(logic, {**levels, pin: 1})
        return any(loaded[out] != stored[out] and "z" not in (loaded[out], stored[out]) for out in logic.outputs)
    return any(low[out] != high[out] and "z" not in (low[out], high[out]) for out in logic.outputs)


def side_states(logic, pin):
    """Every assignment of the other inputs (and stored state), with its class."""
    if pin not in logic.inputs:
        raise LogicError(f"{logic.name}: {pin} is not an input")
    others = [name for name in logic.inputs if name != pin]
    if logic.storage is not None:
        others.append(logic.storage.state)
    states = []
    for combo in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, combo))
        if logic.storage is not None:
            levels[logic.storage.inverse] = 1 - levels[logic.storage.state]
        kind = "switching" if _toggles(logic, pin, levels) else "held"
        states.append(SideState(pin, tuple(zip(others, combo)), kind))
    return states


def output_side_states(logic, pin):
    """A three-state output is measured with its driver off, one state a disabling assignment."""
    tri = logic.three_state.get(pin)
    if tri is None:
        raise LogicError(f"{logic.name}: {pin} is not a three-state output")
    states = []
    for combo in itertools.product((0, 1), repeat=len(logic.inputs)):
        levels = dict(zip(logic.inputs, combo))
        if tri.value(levels):
            states.append(SideState(pin, tuple(levels.items()), "held"))
    if not states:
        raise LogicError(f"{logic.name}: no input state turns {pin} off")
    return states


# ----------------------------------------------------------------------------
# Pin classes
# ----------------------------------------------------------------------------

def _support(expr, inputs, fixed):
    free = [name for name in inputs if name not in fixed]
    found = set()
    for name in free:
        for combo in itertools.product((0, 1), repeat=len(free) - 1):
            rest = dict(zip([other for other in free if other != name], combo))
            if expr.value({**fixed, **rest, name: 0}) != expr.value({**fixed, **rest, name: 1}):
                found.add(name)
                break
    return found


def is_select(logic, pin):
    """A pin that picks between disjoint sets of inputs, as S of a mux."""
    for expr in logic.outputs.values():
        if pin not in expr.names():
            continue
        others = [name for name in logic.inputs if name in expr.names()]
        low = _support(expr, others, {pin: 0})
        high = _support(expr, others, {pin: 1})
        if low and high and not (low & high):
            return True
    return False


def pin_class(logic, pin, attributes):
    if pin in logic.outputs:
        return "three-state output" if pin in logic.three_state else "output"
    if pin in logic.clocks or str(attributes.get("clock", "")).strip('"') == "true":
        return "clock"
    if str(attributes.get("nextstate_type", "")).strip('"') in ("scan_in", "scan_enable"):
        return "scan"
    if any(pin in expr.names() for expr in logic.three_state.values()):
        return "enable"
    if is_select(logic, pin):
        return "select"
    return "data"
