BITS = 5


def search_lines(branches, vdd):
    """Control lines of the search.

    branches maps a label to (the held code's sources by bit, the buffered cmp node). Each trial sets
    its bit, takes the operating point and clears the bit where cmp reads above vdd/2, as cal_sar
    decides it; every branch decides at the same trial, as cal_pair's two searches do.
    """
    if not branches:
        raise ValueError("no branch to search")
    lines = []
    for bit in reversed(range(BITS)):
        lines.append("op")
        for label, (sources, cmp_node) in branches.items():
            if len(sources) != BITS:
                raise ValueError(f"branch {label!r} has {len(sources)} code sources, not {BITS}")
            vector = f"cmp_{label}{bit}"
            lines += [f"let {vector} = v({cmp_node})", f"print {vector}",
                      f"if {vector} > {vdd / 2:.6g}", f"alter @{sources[bit]}[dc] = 0", "end"]
            if bit:
                lines.append(f"alter @{sources[bit - 1]}[dc] = {vdd:.6g}")
    return lines


def level_names(branches):
    return [f"cmp_{label}{bit}" for label in branches for bit in range(BITS)]


def codes(levels, branches, vdd):
    """The code each branch keeps: every bit whose trial left cmp at or below vdd/2."""
    found = {}
    for label in branches:
        code = 0
        for bit in range(BITS):
            name = f"cmp_{label}{bit}"
            if name not in levels:
                raise ValueError(f"no cmp level for trial {name}")
            if levels[name] <= vdd / 2:
                code |= 1 << bit
        found[label] = code
    return found
