"""A small delay and transition table whose points all differ, for the window tests."""

SLEWS = [0.03, 0.3, 1.2]
LOADS = [0.01, 0.1, 1.0]
DELAY = [[0.01, 0.05, 0.40], [0.03, 0.08, 0.50], [0.09, 0.15, 0.70]]
TRANSITION = [[0.02, 0.10, 0.90], [0.04, 0.12, 1.00], [0.10, 0.20, 1.30]]


def scaled(rows, factor, offset=0.0):
    return [[factor * value + offset for value in row] for row in rows]
