"""Figure lines of the measurement commands"""

import re

FIGURE = re.compile(r"^([A-Za-z0-9_]+) = (\S+)$")
LOOSE_FIGURE = re.compile(r"\b\w+ = [-+.\d]")


def parse_figures(stdout):
    """{name: value} of the 'name = number' lines; any other line must not look like one."""
    results = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            results[match.group(1)] = float(match.group(2))
        else:
            assert not LOOSE_FIGURE.search(line), f"log line looks like a figure: {line}"
    return results
