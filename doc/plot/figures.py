import re
import sys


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


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, ha="left", va="bottom", color="0.3")
