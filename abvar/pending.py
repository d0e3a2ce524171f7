"""The rows of signoff/pending that stand for a stage's misses."""

import re
from pathlib import Path


def states(reason, percent):
    """A reason states an error when it gives it in percent to a tenth."""
    stated = [abs(float(value)) for value in re.findall(r"(-?\d+(?:\.\d+)?)\s*%", reason)]
    return any(abs(value - abs(percent)) <= 0.05 + 1e-9 for value in stated)


def _rows(path, prefix, error, problems):
    """(line number, reason) of every row under `prefix`, by the name after it."""
    path = Path(path)
    if not path.is_file():
        raise error(f"pending list {path} missing")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.strip().split(None, 1)
        if not words or words[0].startswith("#") or not words[0].startswith(prefix):
            continue
        name = words[0][len(prefix):]
        if name in rows:
            problems.append(f"line {number} repeats the row for {name}")
        rows[name] = (number, words[1].strip() if len(words) > 1 else "")
    return rows


def names(reason, name):
    """A reason names a cell or chain by its whole name, or a cell without the kit's prefix."""
    words = set(re.findall(r"[A-Za-z0-9_]+", reason))
    return name in words or name.removeprefix("sg13g2_") in words


def check(path, prefix, results, error, gate, kind):
    """Every miss has its row stating its worst error, and every row stands for a miss.

    `results` maps each name to None when it passed, else to (worst error in percent, how the
    message shows it). `gate` and `kind` name the check and what it judges in messages.
    """
    problems = []
    rows = _rows(path, prefix, error, problems)

    for name, miss in results.items():
        if miss is not None and name not in rows:
            problems.append(f"{name} misses {gate} (worst {miss[1]}) and has no row {prefix}{name}")
    for name, (number, reason) in rows.items():
        if name not in results:
            problems.append(f"line {number}: {prefix}{name} names no {kind}")
        elif results[name] is None:
            problems.append(f"line {number}: {name} passes {gate}, so its row must be removed")
        elif not states(reason, results[name][0]):
            problems.append(f"line {number}: the reason for {name} must state its worst error, "
                            f"{abs(results[name][0]):.1f}%")
    if problems:
        raise error(f"{path}: " + "; ".join(problems))


def check_named(path, prefix, results, error, gate, kind):
    """Every name with something left out has its row naming each part, and every row stands for one.

    `results` maps each name to None when nothing is left out, else to the list of what is.
    """
    problems = []
    rows = _rows(path, prefix, error, problems)

    for name, parts in results.items():
        if parts and name not in rows:
            problems.append(f"{name} lacks {gate} ({', '.join(parts)}) and has no row {prefix}{name}")
    for name, (number, reason) in rows.items():
        if name not in results:
            problems.append(f"line {number}: {prefix}{name} names no {kind}")
        elif not results[name]:
            problems.append(f"line {number}: {name} has {gate}, so its row must be removed")
        else:
            left = [part for part in results[name] if not names(reason, part)]
            if left:
                problems.append(f"line {number}: the reason for {name} must name {', '.join(left)}")
    if problems:
        raise error(f"{path}: " + "; ".join(problems))
