"""reStructuredText pieces shared by the generated pages."""


def list_table(header, rows):
    """A list-table with one header row, as lines ending in a blank one."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + list(rows):
        first, *rest = row
        lines.append(f"   * - {first}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in rest]
    return lines + [""]
