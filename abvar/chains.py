"""Chains of cells for the AOCV derates: their stages, loads, input ramp and drawn compositions."""

from dataclasses import dataclass

import numpy as np

from . import cells as cellmod

STAGES = 16

# depths of the written AOCV tables; the decks measure and the playback covers every depth
DEPTHS = (1, 2, 3, 4, 6, 8, 12, 16)
ALL_DEPTHS = tuple(range(1, STAGES + 1))

# a slew of the nldm index, so the first stage sees a tabulated input ramp
INPUT_SLEW_NS = 0.0576

EDGES = ("rise", "fall")


class ChainError(Exception):
    pass


@dataclass(frozen=True)
class Load:
    """A cell input hung on a stage's output: the next stage, or a dummy whose output is left open."""
    instance: str
    cell: str
    pin: str
    side: tuple
    output: str


@dataclass(frozen=True)
class Stage:
    depth: int
    instance: str
    cell: str
    pin: str
    side: tuple
    positive: bool
    input: str
    output: str
    dummies: tuple


def chain_arc(cell_name):
    """The arc a chain runs through a cell: its first sensitising arc."""
    return cellmod.arcs(cellmod.cell(cell_name))[0]


def node(depth):
    return f"n{depth}"


def stages(chain):
    """The stages of a chain, given as its cell names from input to output.

    Each stage drives the next stage and one dummy input of the next stage's cell, so a stage
    of a single-cell chain sees two inputs of its own cell. The last stage drives two dummies of
    its own cell, which gives it the same load as the others.
    """
    names = list(chain)
    if len(names) != STAGES:
        raise ChainError(f"a chain has {STAGES} stages, not {len(names)}")
    for name in names:
        cellmod.cell(name)
    found = []
    for number, name in enumerate(names, start=1):
        arc = chain_arc(name)
        driven = names[number] if number < STAGES else name
        driven_arc = chain_arc(driven)
        dummies = [Load(f"d{number}", driven, driven_arc.pin, driven_arc.side, f"d{number}")]
        if number == STAGES:
            dummies.append(Load(f"e{number}", driven, driven_arc.pin, driven_arc.side, f"e{number}"))
        found.append(Stage(number, f"u{number}", name, arc.pin, arc.side, arc.positive, node(number - 1),
                           node(number), tuple(dummies)))
    return found


def output_edge(chain, depth, launch):
    """The edge at the output of stage `depth` when the chain input makes edge `launch`."""
    if launch not in EDGES:
        raise ChainError(f"unknown edge {launch!r}")
    edge = launch
    for stage in stages(chain)[:depth]:
        if not stage.positive:
            edge = "fall" if edge == "rise" else "rise"
    return edge


def single(cell_name):
    return (cell_name,) * STAGES


def draw(cell_names, seed, count):
    """`count` mixed chains drawn from the cells with a fixed seed, each holding every cell once or more."""
    names = sorted(set(cell_names))
    if len(names) < 2:
        raise ChainError(f"a mixed chain needs two cells or more, got {names}")
    generator = np.random.default_rng(seed)
    found = []
    while len(found) < count:
        chain = tuple(names[index] for index in generator.integers(0, len(names), STAGES))
        if set(chain) == set(names):
            found.append(chain)
    return found
