# Output admittance bench figures: capacitance and conductance of lane 1 and source 1

import measure

FILES = [("cout_lane.txt", ""), ("cout_source.txt", "source_")]


def figures(name, prefix, table):
    f = table["scale"]
    try:
        values = [(f"{prefix}cout_100m_ff", measure.capacitance_ff(f, table["yim"], 1e8)),
                  (f"{prefix}cout_1g_ff", measure.capacitance_ff(f, table["yim"], 1e9)),
                  (f"{prefix}gout_1g_us", measure.value_at(f, table["yre"], 1e9) * 1e6)]
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None
    for label, value in values[:2]:
        if not value > 0:
            raise ValueError(f"{name}: {label} is {value:g} fF, not a capacitance")
    return values


def main():
    tables = [measure.load(name, ["yre", "yim"]) for name, _ in FILES]
    values = []
    for (name, prefix), table in zip(FILES, tables):
        values += figures(name, prefix, table)

    # Print nothing until every figure is known
    for label, value in values:
        measure.emit(label, value)


if __name__ == "__main__":
    measure.run(main)
