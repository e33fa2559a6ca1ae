# ==============================================================================
# rst.py              simple reStructuredText tables
# ==============================================================================


def table(rows):
    """A simple table with the first row as its heading, each column as wide as its widest cell."""
    widths = [max(len(str(row[k])) for row in rows) for k in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule]
    for k, row in enumerate(rows):
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
        if k == 0:
            lines.append(rule)
    lines.append(rule)
    return "\n".join(lines)
