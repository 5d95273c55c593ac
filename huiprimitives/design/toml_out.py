def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, int):
        return repr(item)
    if isinstance(item, float):
        text = f"{item:.6g}"
        return text if any(mark in text for mark in ".einn") else text + ".0"
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    raise TypeError(f"no TOML form for {item!r}")


def dumps(tables, header=()):
    """TOML text of {table name: {key: scalar}}, in the order given."""
    lines = [f"# {line}" for line in header]
    for name, table in tables.items():
        lines += ["", f"[{name}]"]
        lines += [f"{key} = {value(item)}" for key, item in table.items()]
    return "\n".join(lines) + "\n"
