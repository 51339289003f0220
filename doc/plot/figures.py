import re
import sys
import textwrap


def read_figures(path):
    """Every "name = number" line of a bench log, the last value of each name."""
    figures = {}
    try:
        with open(path) as log:
            for line in log:
                match = re.match(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", line)
                if match:
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    except OSError as error:
        sys.exit(f"plot: cannot read {path}: {error}")
    return figures


def need(figures, name, path):
    if name not in figures:
        sys.exit(f"plot: {path} has no {name}")
    return figures[name]


def arguments(usage):
    """The run folder, the picture's path and the run's name for its caption, if given."""
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: " + usage)
    return sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else None


def source(path, name):
    """The run's name and its folder from the project's build/ on, so no machine path shows."""
    marker = path.find("build/")
    folder = path[marker:] if marker >= 0 else path
    return folder if name is None else f"{name} ({folder})"


def save(figure, out, text):
    lines = "\n".join(textwrap.fill(line, 125) for line in text.split("\n"))
    figure.text(0.01, 0.01, lines, fontsize=6, ha="left", va="bottom", color="0.3")
    figure.savefig(out, dpi=110)
