"""Table templates: one lu_table_template or power_lut_template for each shape of table.

OpenSTA accepts a table whose own indices differ in count from its template's, but the Liberty
reader of ABC (in Yosys) stops on an assertion. So every table that carries its own indices names
a template of its own shape, named by its sizes (del_1_12_13, power_outputs_1_12_13), with the
variables of the template it named before, and the header declares each such template once.
"""

from __future__ import annotations

import copy
import math
import re

from cutab.liberty.compare import differences
from cutab.liberty.tree import Attribute, Group, Value

# the kit's order: power templates first, then timing templates, each by name
TEMPLATE_KINDS = ("power_lut_template", "lu_table_template")
TABLE_GROUPS = frozenset({"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                          "rise_power", "fall_power"})
# the template kind of the tables under each group
KIND_OF = {"timing": "lu_table_template", "internal_power": "power_lut_template"}
# the kit's family names, by template kind and variables
FAMILIES = {
    ("lu_table_template", ("input_net_transition", "total_output_net_capacitance")): "del_1",
    ("power_lut_template", ("input_transition_time", "total_output_net_capacitance")): "power_outputs_1",
    ("power_lut_template", ("input_transition_time",)): "power_inputs_1",
}
AXES = (1, 2, 3)
# Liberty's own template of a table of one value, which no library declares
SCALAR = "scalar"


class TemplateError(ValueError):
    pass


def natural_key(name: str) -> list:
    """Names with numbers in them sort by the numbers' values: del_1_9_7 before del_1_10_7."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def template_key(group: Group) -> tuple:
    return (TEMPLATE_KINDS.index(group.kind), natural_key(group.name))


def is_template(item) -> bool:
    return isinstance(item, Group) and item.kind in TEMPLATE_KINDS


def templates_of(library: Group) -> list[Group]:
    return [item for item in library.items if is_template(item)]


def number_count(group: Group, name: str, where: str) -> int | None:
    found = group.attribute(name)
    if found is None:
        return None
    try:
        count = sum(len(value.numbers()) for value in found.values)
    except ValueError:
        raise TemplateError(f"{where}: {name} is not a list of numbers") from None
    if count == 0:
        raise TemplateError(f"{where}: {name} is empty")
    return count


def variables(template: Group) -> tuple[str, ...]:
    found = []
    while template.attribute(f"variable_{len(found) + 1}") is not None:
        found.append(template.get(f"variable_{len(found) + 1}"))
    return tuple(found)


def shaped(template: Group, name: str, counts: list[int]) -> Group:
    """A template of the named template's kind and variables, with placeholder indices of these counts."""
    items = [copy.deepcopy(template.attribute(f"variable_{axis}")) for axis in range(1, len(counts) + 1)]
    for axis, count in enumerate(counts, start=1):
        items.append(Attribute(f"index_{axis}", [Value(", ".join(str(n) for n in range(1, count + 1)), True)],
                               complex=True))
    quoted = template.args[0].quoted if template.args else True
    return Group(template.kind, [Value(name, quoted)], items)


def tables(library: Group):
    """Each table under a cell's timing or internal_power group, with its template kind and path."""
    for cell in library.groups("cell"):
        for pin in cell.groups("pin"):
            for parent in pin.groups():
                if parent.kind not in KIND_OF:
                    continue
                for table in parent.groups():
                    if table.kind in TABLE_GROUPS:
                        where = (f"cell({cell.name})/pin({pin.name})/{parent.kind}"
                                 f"({parent.get('related_pin', '')})/{table.kind}")
                        yield KIND_OF[parent.kind], table, where


def declared(library: Group) -> tuple[dict[tuple[str, str], Group], list[str]]:
    """The header's templates by kind and name, and the names declared twice with other content."""
    known: dict[tuple[str, str], Group] = {}
    twice = []
    for template in templates_of(library):
        key = (template.kind, template.name)
        if key in known and differences(known[key], template):
            twice.append(f"{template.kind} {template.name!r} is declared twice with other content")
        known.setdefault(key, template)
    return known, twice


def shape_problems(table: Group, template: Group | None, where: str) -> list[str]:
    """How a table disagrees with its template: axes, index counts and the number of values."""
    try:
        own = {axis: number_count(table, f"index_{axis}", where) for axis in AXES}
        values = number_count(table, "values", where)
        if template is None:
            extra = [f"index_{axis}" for axis in AXES if own[axis] is not None]
            if extra:
                return [f"{where}: names the scalar template and has {', '.join(extra)}"]
            if values is not None and values != 1:
                return [f"{where}: names the scalar template and holds {values} values"]
            return []
        axes = len(variables(template))
        found = [f"{where}: has index_{axis}, beyond the variables of its template {template.name}"
                 for axis in AXES if axis > axes and own[axis] is not None]
        shape = []
        for axis in range(1, axes + 1):
            given = number_count(template, f"index_{axis}", f"{template.kind}({template.name})")
            if own[axis] is not None and given is not None and own[axis] != given:
                found.append(f"{where}: index_{axis} has {own[axis]} values and its template "
                             f"{template.name} has {given}")
            if own[axis] is None and given is None:
                found.append(f"{where}: has no index_{axis}, and neither has its template {template.name}")
            shape.append(own[axis] if own[axis] is not None else given or 0)
        if not found and values is not None and values != math.prod(shape):
            found.append(f"{where}: holds {values} values where its indices give {math.prod(shape)}")
        return found
    except TemplateError as error:
        return [str(error)]


def problems(library: Group) -> list[str]:
    """Tables whose template is missing or does not fit them, and templates declared twice."""
    known, found = declared(library)
    for kind, table, where in tables(library):
        if table.name == SCALAR:
            found += shape_problems(table, None, where)
            continue
        template = known.get((kind, table.name))
        if template is None:
            found.append(f"{where}: names {kind} {table.name!r}, which the library does not declare")
            continue
        found += shape_problems(table, template, where)
    return found


def place(library: Group, templates: list[Group]) -> None:
    """Put these templates in the header in the kit's order, where its first template stood."""
    positions = [number for number, item in enumerate(library.items) if is_template(item)]
    at = positions[0] if positions else next(
        (number for number, item in enumerate(library.items) if isinstance(item, Group)), len(library.items))
    rest = [item for item in library.items if not is_template(item)]
    kept = sum(1 for item in library.items[:at] if not is_template(item))
    library.items = rest[:kept] + sorted(templates, key=template_key) + rest[kept:]


def declare(library: Group) -> list[str]:
    """Give every table that holds values and indices of its own a template of its shape, declared once
    in the header, and refuse a library whose tables then still do not fit their templates.

    Returns the names of the templates that were added."""
    known, twice = declared(library)
    if twice:
        raise TemplateError("\n".join(twice))
    added = []
    for kind, table, where in tables(library):
        # an empty table of a skeleton keeps the kit's template until a step fills it
        if table.name == SCALAR or table.attribute("values") is None:
            continue
        current = known.get((kind, table.name))
        if current is None:
            raise TemplateError(f"{where}: names {kind} {table.name!r}, which the library does not declare")
        names = variables(current)
        counts = [number_count(table, f"index_{axis}", where) for axis in AXES]
        if any(count is not None for count in counts[len(names):]):
            raise TemplateError(f"{where}: has more indices than its template {table.name} has variables")
        counts = counts[:len(names)]
        if all(count is None for count in counts):
            continue  # the table takes its indices from the template, so its shape is the template's
        if any(count is None for count in counts):
            raise TemplateError(f"{where}: has some of its {len(names)} indices and takes the others from "
                                f"{table.name}; a table gives all of its indices or none")
        family = FAMILIES.get((kind, names))
        if family is None:
            raise TemplateError(f"{where}: names {kind} {table.name!r} with variables {', '.join(names)}, "
                                "which are not those of a delay, transition or power table")
        name = "_".join([family, *(str(count) for count in counts)])
        wanted = shaped(current, name, counts)
        existing = known.get((kind, name))
        if existing is None:
            known[(kind, name)] = wanted
            added.append(name)
        elif differences(existing, wanted):
            raise TemplateError(f"{where}: {kind} {name!r} is declared with other content than a table of "
                                f"its shape needs:\n  " + "\n  ".join(differences(existing, wanted)))
        table.args = [Value(name, table.args[0].quoted if table.args else True)]
    place(library, list(known.values()))
    left = problems(library)
    if left:
        raise TemplateError("tables whose template does not fit them:\n  " + "\n  ".join(left))
    return added


def union(sources: list[tuple[str, Group]]) -> tuple[list[Group], list[str]]:
    """The templates of several libraries, each name once, and the names declared differently."""
    chosen: dict[tuple[str, str], tuple[str, Group]] = {}
    conflicts = []
    for source, library in sources:
        for template in templates_of(library):
            key = (template.kind, template.name)
            if key not in chosen:
                chosen[key] = (source, template)
                continue
            first_source, first = chosen[key]
            diff = differences(first, template)
            if diff:
                conflicts.append(f"{source}: {template.kind} {template.name!r} differs from the one in "
                                 f"{first_source}:\n  " + "\n  ".join(diff))
    return [copy.deepcopy(template) for _, template in chosen.values()], conflicts
