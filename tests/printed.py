# Figures printed by a bench script


def figures(stdout):
    """Read every 'name = number' line, a list of values for each name, and refuse any other line."""
    values = {}
    for line in stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"stray line on stdout: {line!r}"
        values.setdefault(name, []).append(float(number))
    return values
