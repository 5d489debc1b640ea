import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class TableError(RuntimeError):
    pass


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise TableError(f"{path}: not a number: {line.strip()!r}") from None
    return figures


def corner_rows(figures, corner):
    """(code, f_mhz) from the printed table and the calibrated code."""
    rows = {}
    for name, value in figures.items():
        match = re.fullmatch(r"f(\d+)_mhz", name)
        if match:
            rows[int(match[1])] = value
    if not rows:
        raise TableError(f"{corner}: no f(code) table was printed")
    if "code" not in figures or "f_mhz" not in figures:
        raise TableError(f"{corner}: code or f_mhz was not printed")
    code = int(figures["code"])
    if code in rows and abs(rows[code] - figures["f_mhz"]) > 1e-3:
        raise TableError(f"{corner}: code {code} reads {rows[code]} and {figures['f_mhz']} MHz")
    rows[code] = figures["f_mhz"]
    return sorted(rows.items())


def main(argv):
    if len(argv) != 3:
        print("usage: ring_corner_table.py SIGNOFF_OUT COMMIT", file=sys.stderr)
        return 2
    folder, commit = Path(argv[1]), argv[2]
    try:
        tables = {corner: corner_rows(read_figures(folder / "spec" / "ring_cal" / corner / "command.log"), corner)
                  for corner in CORNERS}
    except TableError as problem:
        print(f"ring_corner_table: {problem}", file=sys.stderr)
        return 1
    print(f"# signoff sim signoff/receiver.toml ring_cal --corner C --samples 0 at commit {commit}, "
          "the printed table and calibrated code, written by scripts/ring_corner_table.py")
    print("corner,code,f_mhz")
    for corner in CORNERS:
        for code, f_mhz in tables[corner]:
            print(f"{corner},{code},{f_mhz:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
