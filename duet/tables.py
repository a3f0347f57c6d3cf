# ----------------------------------------------------------------------------
# tables.py  reStructuredText tables for the generated documents
# ----------------------------------------------------------------------------


def rst_table(header, body):
    """Lines of a simple table, each column as wide as its widest cell."""
    widths = [max(len(line[column]) for line in [header] + body)
              for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def row(cells):
        return "  ".join(f"{cell:<{width}}" for cell, width in zip(cells, widths)).rstrip()

    return [rule, row(header), rule] + [row(cells) for cells in body] + [rule]
