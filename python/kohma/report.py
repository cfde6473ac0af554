"""Plain-text tables for the design summary and the benches."""


def table(headers, rows):
    """reStructuredText simple table."""
    cells = [[str(h) for h in headers]] + [[str(c) for c in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(headers))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(c.ljust(w) for c, w in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def polynomial(coefficients):
    return "[" + ", ".join(f"{c:g}" for c in coefficients) + "]"


def section(title):
    return f"\n{title}\n{'-' * len(title)}\n"
