# ==============================================================================
# rst.py              simple reStructuredText tables
# ==============================================================================


def table(rows, widths):
    """A simple table with the first row as its heading."""
    rule = "  ".join("=" * width for width in widths)
    lines = [rule]
    for k, row in enumerate(rows):
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
        if k == 0:
            lines.append(rule)
    lines.append(rule)
    return "\n".join(lines)


def fitted(rows):
    """A simple table with each column as wide as its widest cell."""
    return table(rows, [max(len(str(row[k])) for row in rows) for k in range(len(rows[0]))])
