"""Bench decks and printed figures of the command benches"""

import math
import os
import re
import resource
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class DeckError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise DeckError(f"{name} is not set")
    return value


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_logged(name, command, log_path, cwd, env=None, error_type=DeckError):
    """Run a command with its output in a log: its exit code, its output and its CPU time.

    A command that cannot start raises error_type, the calling bench's own kind.
    """
    before = children_cpu()
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT, env=env)
        except OSError as error:
            raise error_type(f"{name}: cannot run {command[0]}: {error.strerror}") from None
    used = children_cpu() - before
    with open(log_path) as log:
        output = log.read()
    return result.returncode, output, used


def with_cells(text, header, netlist, substitutions=()):
    """A deck as signoff runs it: its title, the header and netlist, then its body.

    Each substitution (text, new text) is made in the body before $ROOT is.
    """
    lines = text.split("\n")
    if not text.strip():
        raise DeckError("the deck is empty")
    body = "\n".join(lines[1:])
    for old, new in substitutions:
        body = body.replace(old, new)
    body = body.replace("$ROOT", ROOT)
    return f'{lines[0]}\n.include "{header}"\n.include "{netlist}"\n{body}'


def read_figures(text, names):
    """Values of 'name = number' lines; every name must appear with a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DeckError(f"unparsed figure line: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise DeckError(f"no figure {', '.join(missing)} in the output")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise DeckError(f"figure {', '.join(bad)} is not a finite number")
    return found
