"""One OpenSTA 3.1.0 script run with its log, exit and warnings, and the path reports it prints."""

import os
import re
import shutil
import subprocess

TIMEOUT = 120

# the edge marks of report_checks
EDGES = {"^": "rise", "v": "fall"}

_PROBLEM = re.compile(r"Warning|Error")


def problems(text):
    """Lines that warn or fail, errors first."""
    found = [line.strip() for line in text.splitlines() if _PROBLEM.search(line)]
    return sorted(found, key=lambda line: "Error" not in line)


def run(script, folder, log, variables, error, timeout=TIMEOUT):
    """Run `script` in `folder` with `variables` added to the environment; the command and the log's text.

    A missing sta, a time-out, a non-zero exit and any warning or error line raise `error`.
    """
    sta = shutil.which("sta")
    if sta is None:
        raise error("sta (OpenSTA) not found on PATH")
    command = [sta, "-no_init", "-no_splash", "-exit", str(script)]
    try:
        done = subprocess.run(command, cwd=folder, env=dict(os.environ, **variables), stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or ""
        log.write_text(output if isinstance(output, str) else output.decode(errors="replace"))
        raise error(f"{log}: sta did not finish within {timeout} s") from None
    log.write_text(done.stdout)

    found = problems(done.stdout)
    if done.returncode != 0:
        cause = f"exit {done.returncode}" if done.returncode > 0 else f"killed by signal {-done.returncode}"
        detail = f": {found[0]}" if found else ""
        raise error(f"{log}: sta {cause}{detail}")
    if found:
        raise error(f"{log}: OpenSTA reported: {found[0]}")
    return command, done.stdout


# report_checks text

NUMBER = r"-?\d+\.\d+"
_HEADER = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): (.+)$")
_COLUMNS = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")
_RULE = re.compile(r"^-+$")
_POINT = re.compile(rf"^\s*((?:{NUMBER}\s+){{2,4}})([v^]) (.+?)\s*$")
_ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time$")
UNCONSTRAINED = "(Path is unconstrained)"
COLUMN_NAMES = {4: ("cap", "slew", "delay", "time"), 3: ("slew", "delay", "time"), 2: ("delay", "time")}


def sections(text, mark, where, error):
    """A report's lines, (number, line) pairs split at each line that `mark` matches, keyed by its groups."""
    found = {}
    key = None
    for number, line in enumerate(text.splitlines(), start=1):
        match = mark.match(line)
        if match:
            key = match.groups()
            if key in found:
                raise error(f"{where} line {number}: path {' '.join(key)} given twice")
            found[key] = []
        elif key is not None:
            found[key].append((number, line))
        elif line.strip():
            raise error(f"{where} line {number}: unparsed line before the first path: {line.strip()!r}")
    return found


def read_points(lines, name, where, error):
    """Headers, points as (line number, values, edge, description), arrivals and unconstrained notes
    of one report_checks path; any other line fails."""
    headers, points, arrivals, unconstrained = {}, [], [], 0
    for number, line in lines:
        if not line.strip() or _RULE.match(line) or _COLUMNS.match(line):
            continue
        if line.strip() == UNCONSTRAINED:
            unconstrained += 1
            continue
        if line.strip() == "No paths found.":
            raise error(f"{name}: OpenSTA found no path")
        match = _HEADER.match(line)
        if match:
            if match.group(1) in headers:
                raise error(f"{where} line {number}: {match.group(1)} given twice in one path")
            headers[match.group(1)] = match.group(2).strip()
            continue
        match = _ARRIVAL.match(line)
        if match:
            arrivals.append(float(match.group(1)))
            continue
        match = _POINT.match(line)
        if match:
            values = [float(word) for word in match.group(1).split()]
            points.append((number, values, EDGES[match.group(2)], match.group(3)))
            continue
        raise error(f"{where} line {number}: unparsed line: {line.strip()!r}")
    return headers, points, arrivals, unconstrained


def read_path(lines, name, where, error, headers, expected):
    """The points of one report_checks path held to `headers` and to `expected`, a list of
    (description, columns, edge); each point read as its columns and edge, and the arrival."""
    found, points, arrivals, unconstrained = read_points(lines, name, where, error)
    for header, value in headers.items():
        if found.get(header) != value:
            raise error(f"{name}: {header} is {found.get(header)!r}, not {value!r}")
    if len(arrivals) != 1 or unconstrained != 1:
        raise error(f"{name}: {len(arrivals)} data arrival times and {unconstrained} unconstrained notes, not one path")
    if len(points) != len(expected):
        raise error(f"{name}: {len(points)} path points, not {len(expected)}")
    read = []
    for (number, values, edge, description), (wanted_description, columns, wanted_edge) in zip(points, expected):
        if description != wanted_description or len(values) != columns:
            raise error(f"{where} line {number}: {description!r} with {len(values)} columns where "
                        f"{wanted_description!r} with {columns} was expected")
        if edge != wanted_edge:
            raise error(f"{where} line {number}: {description} makes a {edge} edge, not a {wanted_edge} edge")
        read.append(dict(zip(COLUMN_NAMES[columns], values), edge=edge))
    return read, arrivals[0]
