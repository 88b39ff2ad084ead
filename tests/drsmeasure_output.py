import re

HOLD_LINE = re.compile(r"# hold (\d+), (\S+) ns to (\S+) ns: droop (\S+)%, current (\S+) nA")
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")
ARC_LINE = re.compile(
    r"# (?P<pin>\S+) (?P<vector>\S+) (?P<edge>rise|fall) from (?P<related>\S+) (?P<input_edge>rise|fall), "
    r"(?P<start>\S+) to (?P<end>\S+) ns, slew (?P<slew>\S+) ns, load (?P<load>\S+) pF: "
    r"delay (?P<delay>\S+) ns against (?P<delay_table>cell_rise|cell_fall) (?P<delay_library>\S+) ns"
    r"(?: \(largest of (?P<groups>\d+) when groups\))?, ratio (?P<delay_ratio>\S+); "
    r"transition (?P<transition>\S+) ns against (?P<transition_table>rise_transition|fall_transition) "
    r"(?P<transition_library>\S+) ns(?: \(largest of \d+ when groups\))?, ratio (?P<transition_ratio>\S+)")
ARC_NUMBERS = ("start", "end", "slew", "load", "delay", "delay_library", "delay_ratio", "transition",
               "transition_library", "transition_ratio")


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


def parse_arcs(text, where):
    """The comparison lines and the one figure that drsmeasure arcs printed; any other line fails."""
    lines = text.splitlines()
    assert lines, f"{where}: no output"
    figure = re.fullmatch(r"arc_error_ratio = (\S+)", lines[-1])
    assert figure, f"{where}: the last line is {lines[-1]!r}"
    comparisons = []
    for line in lines[:-1]:
        match = ARC_LINE.fullmatch(line)
        assert match, f"{where}: unparsed line {line!r}"
        comparison = match.groupdict()
        for key in ARC_NUMBERS:
            comparison[key] = float(comparison[key])
        comparisons.append(comparison)
    return comparisons, float(figure.group(1))
