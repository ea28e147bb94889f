"""Liberty reader: text to a Group tree that keeps every value's source text."""

from __future__ import annotations

import gc
import gzip
import os
import re

from cutab.liberty.tree import Attribute, Group, Value


class LibertyError(ValueError):
    pass


# Names and numbers, and bus names such as A[3:0]
_WORD = r"(?:[!#-'*+\-.0-9<-Z\]-z|~]++|/(?![*/])|\[[!#-'*+\-.0-:<-Z^-z|~]*\])++"
WORD = re.compile(_WORD)

# One match per token. Blanks and one-line comments are eaten in front of the
# token. Newlines, continuations and multi-line comments stay tokens so that the
# parser can count lines and see where a line ends. The empty match at the very
# end is the end-of-file marker.
_TOKEN = re.compile(
    r"""
    [ \t\r\f\v]*+(?:(?://[^\n]*|/\*[^\n]*?\*/)[ \t\r\f\v]*+)*+
    (
        [{}():;,\n]
      | "[^"\\\n]*+(?:\\(?:\r?\n|.)[^"\\\n]*+)*+"
      | WORD
      | \\\r?\n
      | /\*(?s:.*?)\*/
      | /\*
      | "
      | .
      | \Z
    )
    """.replace("WORD", _WORD),
    re.VERBOSE,
)

_CONTINUATION = re.compile(r"\\\r?\n")
_PUNCTUATION = frozenset("{}():;,")
_WORD_CHARACTERS = frozenset(
    chr(code) for code in range(0x21, 0x7F) if chr(code) not in '"(),/:;[\\{}'
)
# first characters that only a name or a number starts with ('/' may start a comment)
_WORD_START = frozenset(_WORD_CHARACTERS)
_VALUE_START = _WORD_START | {'"'}


def _describe(token: str) -> str:
    if token == "":
        return "the end of the file"
    if token == "\n":
        return "the end of the line"
    if token[0] == '"':
        return f"the string {token[:40]}"
    return f"'{token[:40]}'"


class _Parser:
    def __init__(self, text: str, filename: str):
        self.text = text
        self.filename = filename
        self.tokens = _TOKEN.findall(text)
        self.index = 0
        self.line = 1
        self.ended = False

    # errors
    def _match(self, index: int | None) -> re.Match:
        # Token offsets are found again only when reporting an error
        if index is None:
            index = len(self.tokens) - 1 if self.ended else self.index - 1
        for count, match in enumerate(_TOKEN.finditer(self.text)):
            if count == index:
                return match
        raise AssertionError(f"token {index} not found again")

    def fail(self, message: str, index: int | None = None):
        offset = self._match(index).start(1)
        line = self.text.count("\n", 0, offset) + 1
        column = offset - self.text.rfind("\n", 0, offset)
        raise LibertyError(f"{self.filename}:{line}:{column}: {message}")

    def fail_token(self, token: str, index: int | None = None):
        if token == '"':
            if '"' in self.text[self._match(index).end(1):]:
                self.fail("a quoted string is not closed on its line "
                          "(end a line inside a string with a backslash)", index)
            self.fail("a quoted string is not closed before the end of the file", index)
        if token == "/*":
            self.fail("a comment is not closed: no '*/' before the end of the file", index)
        if token == "\\":
            self.fail("a backslash must be the last character on its line", index)
        if token == "[":
            self.fail("a '[' is not closed by ']' within the same name", index)
        self.fail(f"unexpected character {token!r}", index)

    def expected(self, what: str, token: str):
        if token in ('"', "/*") or (
            len(token) == 1 and token not in _WORD_CHARACTERS and token not in _PUNCTUATION and token != "\n"
        ):
            self.fail_token(token)
        self.fail(f"expected {what}, found {_describe(token)}")

    # tokens
    def next(self, stop_at_newline: bool = False) -> str:
        tokens = self.tokens
        while True:
            token = tokens[self.index]
            if token == "":
                self.ended = True
                return token
            self.index += 1
            if token == "\n":
                self.line += 1
                if stop_at_newline:
                    return token
                continue
            first = token[0]
            if first == "\\" and len(token) > 1:
                self.line += 1
                continue
            if first == "/" and token.startswith("/*"):
                if len(token) < 4:
                    self.fail_token(token)
                self.line += token.count("\n")
                continue
            return token

    def peek(self) -> str:
        index, line = self.index, self.line
        token = self.next()
        self.index, self.line = index, line
        return token

    def is_value(self, token: str) -> bool:
        if token == "" or token == "\n" or token in _PUNCTUATION:
            return False
        if token[0] == '"':
            if len(token) == 1:
                self.fail_token(token)
            return True
        if len(token) == 1 and token not in _WORD_CHARACTERS:
            self.fail_token(token)
        return True

    def value(self, token: str) -> Value:
        if token[0] != '"':
            return Value(token)
        inner = token[1:-1]
        if "\\" in inner:
            newlines = inner.count("\n")
            if newlines:
                self.line += newlines
                inner = _CONTINUATION.sub("", inner)
        return Value(inner, True)

    # grammar
    def arguments(self, name: str) -> list[Value]:
        values = []
        token = self.next()
        if token == ")":
            return values
        while True:
            if not self.is_value(token):
                if token == "":
                    self.fail(f"the file ends inside the argument list of '{name}'")
                self.expected(f"a value in the argument list of '{name}'", token)
            values.append(self.value(token))
            token = self.next()
            if token == ")":
                return values
            if token != ",":
                if token == "":
                    self.fail(f"the file ends inside the argument list of '{name}'")
                self.expected(f"',' or ')' in the argument list of '{name}'", token)
            token = self.next()

    def library(self) -> Group:
        token = self.next()
        if token == "":
            self.fail("the file is empty: there is no library group")
        if token == "library" and self.peek() != "(":
            self.expected("'(' after 'library'", self.next())
        if token != "library":
            self.fail(f"not a Liberty file: expected 'library (name) {{' at the start, found {_describe(token)}")
        line, start = self.line, self.index - 1
        self.next()
        args = self.arguments("library")
        token = self.next()
        if token != "{":
            self.expected("'{' after 'library (...)'", token)
        top = Group("library", args, [], line)
        self.body(top, start)
        token = self.next()
        if token != "":
            if token == ";":
                token = self.next()
            if token != "":
                self.fail(f"unexpected {_describe(token)} after the end of the library group")
        return top

    def body(self, top: Group, start: int) -> None:
        # (group, token index of its name) for every open group
        stack = [(top, start)]
        items = top.items
        tokens = self.tokens
        index, line = self.index, self.line
        while True:
            token = tokens[index]
            if token == "\n":
                index += 1
                line += 1
                continue

            # group end, with the ';' that may follow it
            if token == "}" and len(stack) > 1:
                ahead = index + 1
                while tokens[ahead] == "\n":
                    ahead += 1
                following = tokens[ahead]
                if following == ";":
                    line += ahead - index - 1
                    index = ahead + 1
                    stack.pop()
                    items = stack[-1][0].items
                    continue
                if following == "}" or following[:1] in _WORD_START:
                    index += 1
                    stack.pop()
                    items = stack[-1][0].items
                    continue

            # The common layout inline: `name : value ;` and `name(values) {` or `;`,
            # with the values on continued lines. Anything else, errors included,
            # is read again from the name by statement().
            if token and token[0] in _WORD_START:
                found = self.inline(token, index, line, items)
                if found is not None:
                    start = index
                    index, line, group = found
                    if group is not None:
                        stack.append((group, start))
                        items = group.items
                    continue

            self.index, self.line = index, line
            items = self.statement(stack, items)
            if items is None:
                return
            index, line = self.index, self.line

    def inline(self, name: str, index: int, line: int, items: list):
        tokens = self.tokens
        token = tokens[index + 1]
        if token == ":":
            token = tokens[index + 2]
            if token[:1] not in _VALUE_START or token == '"':
                return None
            end = tokens[index + 3]
            if not (end == ";" or end == "\n"):
                return None
            inner, lines = self.inline_value(token)
            items.append(Attribute(name, [inner], False, line))
            return index + 4, line + lines + (end == "\n"), None
        if token != "(":
            return None

        # values separated by commas, blank lines and continuations
        values = []
        position = index + 2
        lines = 0
        wanted = True
        while True:
            token = tokens[position]
            position += 1
            if token == "\n" or token == "\\\n":
                lines += 1
            elif wanted:
                if token == ")" and not values:
                    break
                if token[:1] not in _VALUE_START or token == '"':
                    return None
                inner, inside = self.inline_value(token)
                values.append(inner)
                lines += inside
                wanted = False
            elif token == ",":
                wanted = True
            elif token == ")":
                break
            else:
                return None
        end = tokens[position]
        if end == ";":
            items.append(Attribute(name, values, True, line))
            return position + 1, line + lines, None
        if end == "{":
            group = Group(name, values, [], line)
            items.append(group)
            return position + 1, line + lines, group
        return None

    @staticmethod
    def inline_value(token: str) -> tuple[Value, int]:
        if token[0] != '"':
            return Value(token), 0
        inner = token[1:-1]
        if "\\" in inner:
            newlines = inner.count("\n")
            if newlines:
                return Value(_CONTINUATION.sub("", inner), True), newlines
        return Value(inner, True), 0

    def statement(self, stack: list, items: list) -> list | None:
        """Read one statement at the current token; the items of the open group, or None at the library's end."""
        next_token = self.next
        token = next_token()

        # group end
        if token == "}":
            stack.pop()
            if not stack:
                return None
            if self.peek() == ";":
                next_token()
            return stack[-1][0].items

        if not self.is_value(token) or token[0] == '"':
            if token == "":
                group, index = stack[-1]
                label = f"{group.kind} ({', '.join(value.text for value in group.args)})"
                self.fail(f"group '{label}' is never closed: the file ends before its '}}'", index)
            self.expected("an attribute or group name", token)
        name, line, index = token, self.line, self.index - 1

        token = next_token(True)

        # simple attribute
        if token == ":":
            token = next_token(True)
            if not self.is_value(token):
                if token in (";", "\n", "}", ""):
                    self.fail(f"attribute '{name}' has no value", index)
                self.expected(f"a value for attribute '{name}'", token)
            value = self.value(token)
            token = next_token(True)
            if token != ";" and token != "\n":
                self.expected(f"';' after the value of attribute '{name}'", token)
            items.append(Attribute(name, [value], False, line))
            return items

        # group or complex attribute
        if token == "(":
            args = self.arguments(name)
            token = next_token(True)
            if token == "\n" and self.peek() == "{":
                token = next_token()
            if token == "{":
                group = Group(name, args, [], line)
                items.append(group)
                stack.append((group, index))
                return group.items
            if token == ";" or token == "\n":
                items.append(Attribute(name, args, True, line))
                return items
            self.expected(f"'{{' or ';' after '{name}(...)'", token)

        if token == "":
            self.fail(f"the file ends after '{name}'", index)
        self.expected(f"':' or '(' after '{name}'", token)


def parse(text: str, filename: str = "<string>") -> Group:
    # The tree holds no cycles, and the collector's passes over a growing heap
    # of small objects slow the reading of a kit file by about a quarter.
    collecting = gc.isenabled()
    gc.disable()
    try:
        return _Parser(text, filename).library()
    finally:
        if collecting:
            gc.enable()


def read(path) -> Group:
    name = os.fspath(path)
    if name.endswith(".gz"):
        try:
            with gzip.open(name, "rb") as stream:
                data = stream.read()
        except (gzip.BadGzipFile, EOFError) as error:
            raise LibertyError(f"{name}:1:1: not a readable gzip file ({error})") from None
    else:
        with open(name, "rb") as stream:
            data = stream.read()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        column = error.start - data.rfind(b"\n", 0, error.start)
        raise LibertyError(
            f"{name}:{line}:{column}: not a Liberty file: byte 0x{data[error.start]:02x} is not UTF-8 text"
        ) from None
    return parse(text, name)
