# ------------------------------------------------------------------
# text.py: aligned tables for the terminal
# ------------------------------------------------------------------

def table(headings, rows, left=1):
    """Columns padded to their widest entry; the first `left` columns flush left, the rest flush right."""
    widths = [max(len(str(item)) for item in column) for column in zip(headings, *rows)]
    lines = ["  ".join(str(item).ljust(width) for item, width in zip(headings, widths)).rstrip()]
    for row in rows:
        lines.append("  ".join(str(item).ljust(width) if index < left else str(item).rjust(width)
                               for index, (item, width) in enumerate(zip(row, widths))).rstrip())
    return "\n".join(lines)
