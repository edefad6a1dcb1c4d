# ------------------------------------------------------------------------------
# run_spans.py: time a transistor run spends before its first compared edge
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import loop
import measure

SPANS = ("register writes", "ring start and first division", "CK_DIV crossing", "REF side of the handover",
         "first division after the release", "placing offset")


def plan_values(text):
    """The words of a transistor_plan.hex by name, as signed integers."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) != loop.PLAN_WORDS:
        raise measure.MeasurementError(f"{len(lines)} plan words, not {loop.PLAN_WORDS}")
    try:
        words = [int(line, 16) for line in lines]
    except ValueError as error:
        raise measure.MeasurementError(f"unreadable plan word: {error}")
    if words[-1] != loop.PLAN_CLOSE or any(word >> 32 for word in words):
        raise measure.MeasurementError("the plan does not end in its closing word")
    return {name: word - (1 << 32) if word >> 31 else word for name, word in zip(loop.PLAN, words)}


def spans(text, first_offset, start=loop.REF_START):
    """Name, begin and end of each span of a run before its first compared edge.

    text is the run's log. The divider edges between the releases come from
    the loop trace (one line a CK_DIV edge), and the last of them is the one
    that took the record across. first_offset: the placing offset of the
    run's plan, from the first interpolator edge after the last release.
    """
    text = loop.printed(text)
    events = [(match.group(1), int(match.group(2)), int(match.group(3)) * 1e-15)
              for match in loop.EVENT.finditer(text)]
    releases = [(count, moment) for kind, count, moment in events if kind == "release"]
    placed = [moment for kind, _, moment in events if kind == "placed"]
    if [count for count, _ in releases] != list(range(1, loop.RELEASES + 1)) or len(placed) != 1:
        raise measure.MeasurementError(f"{len(releases)} releases and {len(placed)} placings in the log")
    (_, first), (_, last) = releases
    if not start < first < last < placed[0] or first_offset <= 0:
        raise measure.MeasurementError("releases, placing and offset out of order")
    edges = [int(match.group(1)) * 1e-15 for match in loop.TRACE.finditer(text)]
    between = [edge for edge in edges if first < edge < last]
    if not between:
        raise measure.MeasurementError("no CK_DIV edge between the releases")
    marks = [start, first, between[0], between[-1], last, placed[0], placed[0] + first_offset]
    return [(name, begin, end) for name, begin, end in zip(SPANS, marks[:-1], marks[1:])], len(between)


def main(argv):
    if len(argv) != 2:
        print("usage: run_spans.py RUN_LOG transistor_plan.hex", file=sys.stderr)
        return 2
    plan = plan_values(Path(argv[1]).read_text())
    found, count = spans(Path(argv[0]).read_text(errors="replace"), plan["first_offset_fs"] * 1e-15)
    for name, begin, end in found:
        print(f"{name:34s} {begin * 1e9:8.2f} {end * 1e9:8.2f} {(end - begin) * 1e9:7.2f} ns")
    print(f"CK_DIV edges between the releases: {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
