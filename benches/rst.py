"""reStructuredText pieces shared by the generated pages."""


def list_table(header, rows):
    """A list-table with one header row, as lines ending in a blank one."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + list(rows):
        first, *rest = row
        lines.append(f"   * - {first}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in rest]
    return lines + [""]


UNDERLINE = set("=-~^")


def sections(text):
    """[(title, body lines)] of a page, one entry a titled section; lines before the first
    title go under the title ""."""
    lines = text.splitlines()
    found = [("", [])]
    k = 0
    while k < len(lines):
        line = lines[k]
        below = lines[k + 1] if k + 1 < len(lines) else ""
        if (line.strip() and not line.startswith(" ") and below and set(below) <= UNDERLINE
                and len(set(below)) == 1 and len(below) >= len(line.rstrip())):
            found.append((line.strip(), []))
            k += 2
            continue
        found[-1][1].append(line)
        k += 1
    return found


def read_list_tables(lines):
    """[(header, rows)] of the list-tables in some lines, each cell's text joined on one line.

    A table that does not parse into rows of equal length is an error."""
    tables = []
    k = 0
    while k < len(lines):
        if lines[k].strip() != ".. list-table::":
            k += 1
            continue
        k += 1
        header_rows = 0
        while k < len(lines) and lines[k].startswith("   :"):
            option, _, value = lines[k].strip()[1:].partition(":")
            if option == "header-rows":
                header_rows = int(value)
            k += 1
        rows = []
        while k < len(lines) and (not lines[k].strip() or lines[k].startswith("   ")):
            line = lines[k]
            if line.startswith("   * - ") or line.rstrip() == "   * -":
                rows.append([line[7:].strip()])
            elif line.startswith("     - ") or line.rstrip() == "     -":
                if not rows:
                    raise ValueError(f"list-table cell before its row: {line.strip()}")
                rows[-1].append(line[7:].strip())
            elif line.startswith("       ") and rows:
                rows[-1][-1] = f"{rows[-1][-1]} {line.strip()}".strip()
            elif line.strip():
                raise ValueError(f"unreadable list-table line: {line.strip()}")
            k += 1
        if header_rows != 1 or not rows or len({len(row) for row in rows}) != 1:
            raise ValueError("a list-table without one header row and rows of equal length")
        tables.append((rows[0], rows[1:]))
    return tables
