import re

CASE_LINE = re.compile(r"case (\w+) checks (\d+) failures (\d+)")
RESET_LINE = re.compile(r"reset (\w+) unknown (\d+) of (\d+)")


class ReportError(Exception):
    pass


def read_case(text, name):
    """Checks and failures of one case from its bench output."""
    results = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("case "):
            continue
        match = CASE_LINE.fullmatch(line)
        if not match:
            raise ReportError(f"unparsed result line: {line!r}")
        results.append((match.group(1), int(match.group(2)), int(match.group(3))))
    if not results:
        raise ReportError(f"case {name} printed no result")
    if len(results) > 1:
        raise ReportError(f"case {name} printed {len(results)} results")
    reported, checks, failures = results[0]
    if reported != name:
        raise ReportError(f"case {name} reported itself as {reported}")
    if checks == 0:
        raise ReportError(f"case {name} made no check")
    if failures > checks:
        raise ReportError(f"case {name} has more failures than checks")

    # every failure is also printed on its own line
    listed = sum(1 for line in text.splitlines() if line.startswith(f"fail {name}:"))
    if listed != failures:
        raise ReportError(f"case {name} counts {failures} failures but lists {listed}")
    return checks, failures


def read_reset(text, points):
    """Unknown output bits at each named point of the reset test."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("reset "):
            continue
        match = RESET_LINE.fullmatch(line)
        if not match:
            raise ReportError(f"unparsed reset line: {line!r}")
        name, unknown, bits = match.group(1), int(match.group(2)), int(match.group(3))
        if name in found:
            raise ReportError(f"reset point {name} printed twice")
        if bits == 0 or unknown > bits:
            raise ReportError(f"reset point {name} checked {bits} bits and found {unknown} unknown")
        found[name] = unknown
    missing = [name for name in points if name not in found]
    if missing:
        raise ReportError("no reset result at " + ", ".join(missing))
    extra = [name for name in found if name not in points]
    if extra:
        raise ReportError("unexpected reset points " + ", ".join(extra))
    return found
