"""reStructuredText pieces for generated documents"""


def list_table(header, rows):
    """Lines of a list-table with one header row; every row as many cells as the header."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + list(rows):
        lines.append("   * - %s" % row[0])
        lines += ["     - %s" % cell for cell in row[1:]]
    return lines + [""]
