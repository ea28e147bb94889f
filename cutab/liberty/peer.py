"""Reading Liberty through the liberty-parser package, for cross-checks of our own reader and writer."""

from __future__ import annotations

import re

import liberty.parser as peer_parser
import liberty.types as peer_types

from cutab.liberty.tree import Attribute, Group, Value

_CONTINUATION = re.compile(r"\\\r?\n")


class PeerError(ValueError):
    pass


def _value(item) -> Value:
    # The peer keeps backslash-newline inside strings, and our reader drops it
    if isinstance(item, peer_types.EscapedString):
        return Value(_CONTINUATION.sub("", str(item.value)), True)
    if isinstance(item, peer_types.ArithExpression):
        return Value(item.value)
    if isinstance(item, peer_types.WithUnit):
        return Value(f"{item.value!r}{item.unit}")
    if isinstance(item, bool):
        return Value(str(item).lower())
    if isinstance(item, (int, float)):
        return Value(repr(item))
    if isinstance(item, (str, peer_types.NameBitSelection)):
        return Value(str(item))
    raise PeerError(f"liberty-parser returned a value of unknown type {type(item).__name__}: {item!r}")


def _group(source) -> Group:
    group = Group(source.group_name, [_value(arg) for arg in source.args])
    for define in source.defines:
        names = (define.attribute_name, define.group_name, define.attribute_type)
        group.items.append(Attribute("define", [_value(name) for name in names], complex=True))
    for attribute in source.attributes:
        if isinstance(attribute.value, list):
            group.items.append(Attribute(attribute.name, [_value(item) for item in attribute.value], complex=True))
        else:
            group.items.append(Attribute(attribute.name, [_value(attribute.value)]))
    for child in source.groups:
        group.items.append(_group(child))
    return group


def from_peer(text: str) -> Group:
    try:
        library = peer_parser.parse_liberty(text)
    except Exception as error:
        raise PeerError(f"liberty-parser could not read the text: {error}") from error
    if not isinstance(library, peer_types.Group):
        raise PeerError(f"liberty-parser returned {type(library).__name__} instead of a library group")
    if library.group_name != "library":
        raise PeerError(f"liberty-parser read a top group '{library.group_name}', not a library")
    if not (library.attributes or library.groups or library.defines):
        raise PeerError("liberty-parser returned an empty library")
    return _group(library)
