"""Liberty syntax tree: groups, attributes and values that keep their source text."""

from __future__ import annotations

from dataclasses import dataclass, field
from typing import Iterator, Union


@dataclass(slots=True)
class Value:
    text: str
    quoted: bool = False

    def number(self) -> float:
        return float(self.text)

    def numbers(self) -> list[float]:
        return [float(part) for part in self.text.replace("\\", " ").split(",") if part.strip()]

    def __str__(self) -> str:
        return self.text


@dataclass(slots=True)
class Attribute:
    """A simple attribute (`name : value ;`) or a complex one (`name(a, b);`)."""

    name: str
    values: list[Value]
    complex: bool = False
    line: int = 0

    @property
    def value(self) -> Value:
        return self.values[0]

    @property
    def text(self) -> str:
        return self.values[0].text


@dataclass(slots=True)
class Group:
    kind: str
    args: list[Value] = field(default_factory=list)
    items: list[Union["Group", Attribute]] = field(default_factory=list)
    line: int = 0

    # lookup
    @property
    def name(self) -> str:
        return self.args[0].text if self.args else ""

    def groups(self, kind: str | None = None) -> Iterator["Group"]:
        for item in self.items:
            if isinstance(item, Group) and (kind is None or item.kind == kind):
                yield item

    def group(self, kind: str, name: str | None = None) -> "Group | None":
        for item in self.groups(kind):
            if name is None or item.name == name:
                return item
        return None

    def attributes(self, name: str | None = None) -> Iterator[Attribute]:
        for item in self.items:
            if isinstance(item, Attribute) and (name is None or item.name == name):
                yield item

    def attribute(self, name: str) -> Attribute | None:
        for item in self.attributes(name):
            return item
        return None

    def get(self, name: str, default: str | None = None) -> str | None:
        found = self.attribute(name)
        return found.text if found is not None and found.values else default

    # editing
    def set(self, name: str, text: str, quoted: bool = False) -> None:
        found = self.attribute(name)
        if found is None:
            self.items.append(Attribute(name, [Value(text, quoted)]))
        else:
            found.values = [Value(text, quoted)]
            found.complex = False

    def set_complex(self, name: str, texts: list[str], quoted: bool = True) -> None:
        values = [Value(text, quoted) for text in texts]
        found = self.attribute(name)
        if found is None:
            self.items.append(Attribute(name, values, complex=True))
        else:
            found.values = values
            found.complex = True

    def remove(self, predicate) -> int:
        before = len(self.items)
        self.items = [item for item in self.items if not predicate(item)]
        return before - len(self.items)

    def walk(self) -> Iterator["Group"]:
        yield self
        for child in self.groups():
            yield from child.walk()
