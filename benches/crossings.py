import re
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"(\w+)=([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)", re.IGNORECASE)
ROW = re.compile(r"row (\w+), ([^:]+):")


class RunError(Exception):
    pass


def read_run(path, bench, corner):
    """Figures and row verdicts of one signoff sim run of bench at corner, from its printout."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no printout {path}")
    lines = path.read_text().splitlines()
    heading = re.compile(rf"{re.escape(bench)} {re.escape(corner)} temp=[\d.]+: (.*)")
    runs = [match.group(1) for match in map(heading.fullmatch, lines) if match]
    if len(runs) != 1:
        last = lines[-1] if lines else "an empty printout"
        raise RunError(f"{len(runs)} runs of {bench} at {corner} in {path.name}, not one; it ends with: {last}")
    figures = {}
    for item in runs[0].split(", "):
        match = FIGURE.fullmatch(item.strip())
        if not match:
            raise RunError(runs[0])
        figures[match.group(1)] = float(match.group(2))
    verdicts = {match.group(1): match.group(2) for match in map(ROW.match, lines) if match}
    return figures, verdicts


def rows_at_named_corners(limits):
    """Rows that name their own corners, which a crossing does not bind."""
    path = Path(limits)
    if not path.is_file():
        raise RunError(f"no limits file {path}")
    with path.open("rb") as file:
        rows = tomllib.load(file).get("spec", [])
    if not rows:
        raise RunError(f"{path} has no rows")
    return {row["name"] for row in rows if "corners" in row}


def line(bench, corner, figures, verdicts):
    shown = " ".join(f"{name}={value:.4g}" for name, value in figures.items())
    judged = ", ".join(f"{name} {verdict}" for name, verdict in verdicts.items())
    return f"{bench:8} {corner:16} {shown}  [{judged}]"


def main(arguments):
    if len(arguments) < 2:
        print("usage: crossings.py LIMITS PRINTOUT...")
        return 1
    limits, paths = arguments[0], arguments[1:]
    try:
        unbound = rows_at_named_corners(limits)
    except (RunError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}")
        return 1
    failed = 0
    for path in paths:
        path = Path(path)
        bench, corner = path.parent.name, path.stem
        try:
            figures, verdicts = read_run(path, bench, corner)
            bound = {row: verdict for row, verdict in verdicts.items() if row not in unbound}
            print(line(bench, corner, figures, bound))
        except RunError as error:
            print(f"{bench:8} {corner:16} FAILED: {error}")
            failed += 1
    if failed:
        print(f"error: {failed} of {len(paths)} runs gave no figures")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
