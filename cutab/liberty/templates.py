"""Table templates: one lu_table_template or power_lut_template for each shape of table.

OpenSTA accepts a table whose own indices differ in count from its template's, but the Liberty
reader of ABC (in Yosys) stops on an assertion. So every table that carries its own indices names
a template of its own shape, named by its sizes (del_1_12_13, power_outputs_1_12_13), with the
variables of the template it named before, and the header declares each such template once.
"""

from __future__ import annotations

import copy
import re

from cutab.liberty.compare import differences
from cutab.liberty.tree import Attribute, Group, Value

# the kit's order: power templates first, then timing templates, each by name
TEMPLATE_KINDS = ("power_lut_template", "lu_table_template")
TABLE_GROUPS = frozenset({"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                          "rise_power", "fall_power"})
# the template kind and the kit's name of the family for the tables under each group
FAMILIES = {"timing": ("lu_table_template", "del_1"), "internal_power": ("power_lut_template", "power_outputs_1")}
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


def index_count(group: Group, name: str, where: str) -> int | None:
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


def variable_count(template: Group) -> int:
    count = 0
    while template.attribute(f"variable_{count + 1}") is not None:
        count += 1
    return count


def shaped(template: Group, name: str, counts: list[int]) -> Group:
    """A template of the named template's kind and variables, with placeholder indices of these counts."""
    items = [copy.deepcopy(template.attribute(f"variable_{axis}")) for axis in range(1, len(counts) + 1)]
    for axis, count in enumerate(counts, start=1):
        items.append(Attribute(f"index_{axis}", [Value(", ".join(str(n) for n in range(1, count + 1)), True)],
                               complex=True))
    quoted = template.args[0].quoted if template.args else True
    return Group(template.kind, [Value(name, quoted)], items)


def scalar_problem(table: Group, where: str) -> str | None:
    """A table on the scalar template holds one value and no index."""
    own = [name for name in ("index_1", "index_2", "index_3") if table.attribute(name) is not None]
    if own:
        return f"{where}: names the scalar template and has {', '.join(own)}"
    return None


def tables(library: Group):
    """Each table under a cell's timing or internal_power group, with its family's group kind and path."""
    for cell in library.groups("cell"):
        for pin in cell.groups("pin"):
            for parent in pin.groups():
                if parent.kind not in FAMILIES:
                    continue
                for table in parent.groups():
                    if table.kind in TABLE_GROUPS:
                        where = (f"cell({cell.name})/pin({pin.name})/{parent.kind}"
                                 f"({parent.get('related_pin', '')})/{table.kind}")
                        yield parent.kind, table, where


def place(library: Group, templates: list[Group]) -> None:
    """Put these templates in the header in the kit's order, where its first template stood."""
    positions = [number for number, item in enumerate(library.items) if is_template(item)]
    at = positions[0] if positions else next(
        (number for number, item in enumerate(library.items) if isinstance(item, Group)), len(library.items))
    rest = [item for item in library.items if not is_template(item)]
    kept = sum(1 for item in library.items[:at] if not is_template(item))
    library.items = rest[:kept] + sorted(templates, key=template_key) + rest[kept:]


def declare(library: Group) -> list[str]:
    """Give every table with its own indices a template of its shape, declared once in the header.

    Returns the names of the templates that were added."""
    known = {(group.kind, group.name): group for group in templates_of(library)}
    added = []
    for family, table, where in tables(library):
        kind, prefix = FAMILIES[family]
        if table.name == SCALAR:
            problem = scalar_problem(table, where)
            if problem:
                raise TemplateError(problem)
            continue
        current = known.get((kind, table.name))
        if current is None:
            raise TemplateError(f"{where}: names {kind} {table.name!r}, which the library does not declare")
        axes = variable_count(current)
        counts = [index_count(table, f"index_{axis}", where) for axis in range(1, axes + 1)]
        if all(count is None for count in counts):
            continue  # the table takes its indices from the template, so its shape is the template's
        if any(count is None for count in counts):
            raise TemplateError(f"{where}: has some of its {axes} indices and takes the others from "
                                f"{table.name}; a table gives all of its indices or none")
        name = "_".join([prefix, *(str(count) for count in counts)])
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
    return added


def problems(library: Group) -> list[str]:
    """Tables whose template is missing or whose own index counts differ from their template's."""
    known = {(group.kind, group.name): group for group in templates_of(library)}
    found = []
    for family, table, where in tables(library):
        kind = FAMILIES[family][0]
        if table.name == SCALAR:
            problem = scalar_problem(table, where)
            if problem:
                found.append(problem)
            continue
        template = known.get((kind, table.name))
        if template is None:
            found.append(f"{where}: names {kind} {table.name!r}, which the library does not declare")
            continue
        try:
            for axis in range(1, variable_count(template) + 1):
                own = index_count(table, f"index_{axis}", where)
                declared = index_count(template, f"index_{axis}", f"{kind}({template.name})")
                if own is not None and own != declared:
                    found.append(f"{where}: index_{axis} has {own} values and its template "
                                 f"{template.name} has {declared}")
        except TemplateError as error:
            found.append(str(error))
    return found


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
