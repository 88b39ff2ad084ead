import re

HOLD_LINE = re.compile(r"# hold (\d+), (\S+) ns to (\S+) ns: droop (\S+)%, current (\S+) nA")
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")


def parse(text, holds, where):
    """The hold lines and the figures that drsmeasure hold printed; any other line fails."""
    seen, figures = {}, {}
    for line in text.splitlines():
        if match := HOLD_LINE.fullmatch(line):
            hold, start, end, droop, current = match.groups()
            seen[int(hold)] = {"start": float(start), "end": float(end), "droop": float(droop), "current": float(current)}
        elif match := FIGURE_LINE.fullmatch(line):
            figures[match.group(1)] = float(match.group(2))
        else:
            raise AssertionError(f"{where}: unparsed line {line!r}")
    assert sorted(seen) == list(range(1, holds + 1)), f"{where}: hold lines {sorted(seen)}"
    assert set(figures) == {"droop_pct", "hold_current_na"}, f"{where}: figures {sorted(figures)}"
    return seen, figures
