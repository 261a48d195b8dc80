"""Markdown table of the row lines that make crossed collects, a row of the limits each, a column a corner."""
import re
import sys
from pathlib import Path

CORNERS = ("ss_n40C_1v71", "ff_125C_1v71", "tt_025C_1v80_rchigh", "tt_025C_1v80_rclow")
ROW = re.compile(r"^row (?P<name>\w+), (?P<verdict>met|missed)[^:]*: (?P<value>-?[\d.]+(?:e[-+]?\d+)?)"
                 r"(?: (?P<unit>[^\s(]+))? \((?P<bound>[^)]*)\) at (?P<corner>\w+)")


def parse(lines):
    """{row: {"unit", "bound", corner: (value, met)}} from the row lines; any other non-empty line is an error."""
    rows = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = ROW.match(line)
        if not match:
            raise ValueError(f"line {number} is not a row line: {line.strip()}")
        corner = match["corner"]
        if corner not in CORNERS:
            raise ValueError(f"line {number} is at {corner}, not a crossed corner")
        row = rows.setdefault(match["name"], {"unit": match["unit"] or "", "bound": match["bound"]})
        if corner in row:
            raise ValueError(f"line {number} repeats {match['name']} at {corner}")
        row[corner] = (match["value"], match["verdict"] == "met")
    if not rows:
        raise ValueError("no row lines")
    return rows


def table(rows):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name in sorted(rows):
        row = rows[name]
        cells = []
        for corner in CORNERS:
            if corner not in row:
                cells.append("not run")
                continue
            value, met = row[corner]
            value = f"{float(value):.4g}"
            cells.append(value if met else f"**{value}** missed")
        lines.append(f"| {name} | {(row['bound'] + ' ' + row['unit']).strip()} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: crossed_table.py ROWS_FILE")
    try:
        sys.stdout.write(table(parse(Path(argv[1]).read_text().splitlines())))
    except (OSError, ValueError) as error:
        sys.exit(f"crossed_table: {error}")


if __name__ == "__main__":
    main(sys.argv)
