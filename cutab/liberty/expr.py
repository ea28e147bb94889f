"""Liberty boolean expressions as used by function, when and three_state."""

from __future__ import annotations

import re
from dataclasses import dataclass


class ExpressionError(ValueError):
    def __init__(self, reason: str, text: str, column: int):
        super().__init__(f"{reason} at column {column} of {text!r}")
        self.reason = reason
        self.text = text
        self.column = column


# expression tree
@dataclass(frozen=True)
class Expr:
    def evaluate(self, assignment: dict[str, bool]) -> bool:
        raise NotImplementedError

    def variables(self) -> set[str]:
        raise NotImplementedError


@dataclass(frozen=True)
class Constant(Expr):
    value: bool

    def evaluate(self, assignment: dict[str, bool]) -> bool:
        return self.value

    def variables(self) -> set[str]:
        return set()


@dataclass(frozen=True)
class Pin(Expr):
    name: str
    text: str = ""
    column: int = 0

    def evaluate(self, assignment: dict[str, bool]) -> bool:
        if self.name not in assignment:
            raise ExpressionError(f"pin {self.name} has no value", self.text, self.column)
        return bool(assignment[self.name])

    def variables(self) -> set[str]:
        return {self.name}


@dataclass(frozen=True)
class Not(Expr):
    operand: Expr

    def evaluate(self, assignment: dict[str, bool]) -> bool:
        return not self.operand.evaluate(assignment)

    def variables(self) -> set[str]:
        return self.operand.variables()


@dataclass(frozen=True)
class Binary(Expr):
    left: Expr
    right: Expr

    def variables(self) -> set[str]:
        return self.left.variables() | self.right.variables()


class And(Binary):
    def evaluate(self, assignment: dict[str, bool]) -> bool:
        return self.left.evaluate(assignment) and self.right.evaluate(assignment)


class Or(Binary):
    def evaluate(self, assignment: dict[str, bool]) -> bool:
        return self.left.evaluate(assignment) or self.right.evaluate(assignment)


class Xor(Binary):
    def evaluate(self, assignment: dict[str, bool]) -> bool:
        return self.left.evaluate(assignment) != self.right.evaluate(assignment)


# tokens
_SPACE = re.compile(r"\s*")
_TOKEN = re.compile(r"(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<number>[0-9][A-Za-z0-9_]*)|(?P<symbol>.)", re.S)
_SYMBOLS = set("!'&*|+^()")
_END = "end"


@dataclass
class _Token:
    kind: str
    text: str
    column: int


def _tokens(text: str) -> list[_Token]:
    found = []
    position = _SPACE.match(text).end()
    while position < len(text):
        match = _TOKEN.match(text, position)
        kind = match.lastgroup
        word = match.group()
        column = position + 1
        position = _SPACE.match(text, match.end()).end()
        if kind == "number":
            if word not in ("0", "1"):
                raise ExpressionError(f"bad constant {word!r}", text, column)
            kind = "constant"
        elif kind == "symbol":
            if word not in _SYMBOLS:
                raise ExpressionError(f"unknown character {word!r}", text, column)
            kind = word
        found.append(_Token(kind, word, column))
    found.append(_Token(_END, "", len(text) + 1))
    return found


# Liberty Reference Manual (function attribute) and OpenSTA's grammar bind ^ tighter than AND: ! ', ^, & * space, | +.
class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    @property
    def current(self) -> _Token:
        return self.tokens[self.position]

    def take(self, *kinds: str) -> _Token | None:
        token = self.current
        if token.kind in kinds:
            self.position += 1
            return token
        return None

    def fail(self, reason: str, token: _Token | None = None) -> ExpressionError:
        token = token or self.current
        return ExpressionError(reason, self.text, token.column)

    def whole(self) -> Expr:
        if self.current.kind == _END:
            raise self.fail("empty expression")
        result = self.disjunction()
        if self.current.kind == ")":
            raise self.fail("unmatched ')'")
        if self.current.kind != _END:
            raise self.fail(f"unexpected {self.current.text!r}")
        return result

    def disjunction(self) -> Expr:
        result = self.conjunction()
        while self.take("|", "+"):
            result = Or(result, self.conjunction())
        return result

    def conjunction(self) -> Expr:
        result = self.exclusive()
        while True:
            if self.take("&", "*"):
                result = And(result, self.exclusive())
            elif self.current.kind in ("name", "constant", "(", "!"):
                # Juxtaposition is an AND at the level of & and *, as the manual has it.
                # OpenSTA binds it tighter than ^, so "A B^C" parses differently there.
                result = And(result, self.exclusive())
            else:
                return result

    def exclusive(self) -> Expr:
        result = self.inversion()
        while self.take("^"):
            result = Xor(result, self.inversion())
        return result

    def inversion(self) -> Expr:
        if self.take("!"):
            return Not(self.inversion())
        result = self.operand()
        while self.take("'"):
            result = Not(result)
        return result

    def operand(self) -> Expr:
        token = self.current
        if self.take("name"):
            return Pin(token.text, self.text, token.column)
        if self.take("constant"):
            return Constant(token.text == "1")
        if self.take("("):
            inner = self.disjunction()
            if not self.take(")"):
                raise self.fail(f"')' expected to close '(' at column {token.column}")
            return inner
        if token.kind == _END:
            raise self.fail("operand expected at the end")
        raise self.fail(f"operand expected before {token.text!r}")


def parse(text: str) -> Expr:
    if not isinstance(text, str):
        raise TypeError(f"expression must be a string, not {type(text).__name__}")
    return _Parser(text).whole()
