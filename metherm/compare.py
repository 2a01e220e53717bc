import math
import re


class CompareError(Exception):
    pass


NUMBERS = ("value", "capacitance", "rise_capacitance", "fall_capacitance", "cell_leakage_power")  # single-number attributes


def _numbers(text, where):
    if isinstance(text, (list, tuple)):
        text = ",".join(str(item) for item in text)
    try:
        values = [float(word) for word in re.sub(r'["\\]', "", str(text)).split(",") if word.strip()]
    except ValueError:
        raise CompareError(f"{where}: {str(text)[:60]!r} is no list of numbers") from None
    if not values or not all(map(math.isfinite, values)):
        raise CompareError(f"{where}: {str(text)[:60]!r} is no list of numbers")
    return values


def entries(text, where):
    """{(group path, attribute, position): value} of every number of a Liberty library: tables entry by entry, at the
    index values of the table or its template, and the single-number attributes (leakage, capacitance)."""
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(text)
    except Exception as error:  # the parser raises bare exceptions on bad syntax
        raise CompareError(f"{where}: not Liberty ({type(error).__name__}: {str(error)[:80]})") from None
    templates = {str(group.args[0]): group for group in library.groups if group.group_name.endswith("_template")}
    found = {}

    def attributes(group):
        return {attribute.name: attribute.value for attribute in group.attributes}

    def walk(group, path):
        named = attributes(group)
        label = group.group_name + (f"({', '.join(str(arg) for arg in group.args)})" if group.args else "")
        keys = [f"{key}={named[key]}" for key in ("related_pin", "timing_type", "when") if key in named]
        path = path + [label + (f"[{', '.join(keys)}]" if keys else "")]
        for name in NUMBERS:
            if name in named and group.group_name != "library":
                value, = _numbers(named[name], "/".join(path))
                found[("/".join(path), name, "")] = value
        if "values" in named:
            template = attributes(templates[str(group.args[0])]) if group.args and str(group.args[0]) in templates else {}
            indices = [_numbers(named.get(key, template.get(key)), "/".join(path)) if named.get(key, template.get(key))
                       else [0.0] for key in ("index_1", "index_2")]
            rows = [_numbers(row, "/".join(path)) for row in named["values"]]
            shape = [len(indices[0])] if len(rows) == 1 else [len(indices[0]), len(indices[1])]
            if [len(row) for row in rows] != ([shape[0]] if len(rows) == 1 else [shape[1]] * shape[0]):
                raise CompareError(f"{'/'.join(path)}: {[len(row) for row in rows]} values a row do not match its index {shape}")
            for i, row in enumerate(rows):
                for j, value in enumerate(row):
                    place = (indices[0][j] if len(rows) == 1 else indices[0][i],) + \
                            (() if len(rows) == 1 else (indices[1][j],))
                    found[("/".join(path), "values", "/".join(f"{index:g}" for index in place))] = value
        for child in group.groups:
            walk(child, path)

    walk(library, [])
    if not found:
        raise CompareError(f"{where}: no number in it")
    return found


def moved(before, after, where=("before", "after"), common=False):
    """[(path, attribute, position, before, after)] of every entry that differs; a table or value that only one side
    holds is an error, or with common (a grid that grew) left out, where both sides still share an entry."""
    old, new = entries(before, where[0]), entries(after, where[1])
    if common:
        # A grown table takes a template of its own, so its entries are matched without the template's name.
        old, new = ({(re.sub(r"\([^()/]*\)$", "", path) if attribute == "values" else path, attribute, place): value
                     for (path, attribute, place), value in side.items()} for side in (old, new))
    if common and set(old) & set(new):
        old = {key: value for key, value in old.items() if key in new}
        new = {key: value for key, value in new.items() if key in old}
    if set(old) != set(new):
        lonely = sorted(set(old) ^ set(new))
        raise CompareError(f"{len(lonely)} entries are in one file only, the first {'/'.join(lonely[0])}")
    return [(*key, old[key], new[key]) for key in old if old[key] != new[key]]


def table(rows):
    """Markdown rows of moved entries: where, before, after, and the change in the library's units and in percent."""
    lines = ["| group | table | at | before | after | change |", "|---|---|---|---|---|---|"]
    for path, attribute, place, old, new in rows:
        group, name = path.rsplit("/", 1) if attribute == "values" else (path, attribute)
        share = f", {100 * (new - old) / abs(old):+.2f} %" if old else ""
        where = re.sub(r'^library[^/]*/', '', group).replace("|", "\\|")  # a when such as (D&!SI)|(!D&SI)
        lines.append(f"| {where} | {name} | {place} | {old:g} | {new:g} | {new - old:+.5g}{share} |")
    return lines
