"""The Liberty writer: one library per corner from the nldm stage's tables."""

import json
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import corners, kit, libtables, sampleplan, spice

_environment = spice.environment("templates")

TIMING_GROUPS = {
    "cell_rise": "delay_rise",
    "rise_transition": "slew_rise",
    "cell_fall": "delay_fall",
    "fall_transition": "slew_fall",
}


class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.6g}"


def index(values):
    return ", ".join(number(value) for value in values)


def table(rows):
    lines = [f'            "{index(row)}"' for row in rows]
    return ", \\\n".join(lines)


def slowest(tables):
    """Point-by-point greatest of equally shaped tables, for the arc with no `when`."""
    if not tables:
        raise LibertyError("no side state to take the slowest of")
    try:
        stack = np.array(tables, dtype=float)
    except ValueError:
        raise LibertyError("side-state tables differ in shape") from None
    if stack.ndim != 3:
        raise LibertyError("side-state tables differ in shape")
    return np.max(stack, axis=0).tolist()


def _arcs_by_pin(cell, data):
    by_pin = {}
    for arc in data["arcs"]:
        by_pin.setdefault(arc["pin"], []).append(arc)
    for pin in cell.inputs:
        if pin not in by_pin:
            raise LibertyError(f"{cell.name}: no arc from pin {pin}")
        yield pin, by_pin[pin]


def _timing_groups(cell, data):
    groups = []
    for pin, states in _arcs_by_pin(cell, data):
        sense = "positive_unate" if all(a["positive"] for a in states) else (
            "negative_unate" if not any(a["positive"] for a in states) else "non_unate")
        if len(states) > 1:
            for arc in states:
                groups.append({
                    "pin": pin,
                    "sense": "positive_unate" if arc["positive"] else "negative_unate",
                    "when": arc["when"],
                    "sdf_cond": arc["when"].replace("&", " && ").replace("!", "~"),
                    **{group: table(arc[key]) for group, key in TIMING_GROUPS.items()},
                })
        groups.append({
            "pin": pin,
            "sense": sense,
            "when": "",
            "sdf_cond": "",
            **{group: table(slowest([arc[key] for arc in states])) for group, key in TIMING_GROUPS.items()},
        })
    return groups


def _power_groups(cell, data):
    groups = []
    for pin, states in _arcs_by_pin(cell, data):
        groups.append({
            "pin": pin,
            "rise_power": table(np.mean([arc["energy_rise"] for arc in states], axis=0)),
            "fall_power": table(np.mean([arc["energy_fall"] for arc in states], axis=0)),
        })
    return groups


def _check_shapes(data):
    shape = (len(data["slews"]), len(data["loads"]))
    for arc in data["arcs"]:
        for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "energy_rise", "energy_fall"):
            if key not in arc:
                raise LibertyError(f"{data['cell']}: arc from {arc.get('pin')} has no {key}")
            try:
                table = np.array(arc[key], dtype=float)
            except ValueError:
                table = None
            if table is None or table.shape != shape or not np.all(np.isfinite(table)):
                raise LibertyError(f"{data['cell']}: {key} from {arc['pin']} is not a finite "
                                   f"{shape[0]} by {shape[1]} table")


def cell_context(data, lef=None):
    cell = cellmod.cell(data["cell"])
    _check_shapes(data)
    template = f"delay_{len(data['slews'])}x{len(data['loads'])}_{number(data['loads'][-1]).replace('.', 'p')}"
    inputs = []
    for pin in cell.inputs:
        if pin not in data["capacitance"]:
            raise LibertyError(f"{cell.name}: no capacitance for pin {pin}")
        cap = data["capacitance"][pin]
        inputs.append({
            "name": pin,
            "capacitance": number(0.5 * (cap["rise"] + cap["fall"])),
            "rise": number(cap["rise"]),
            "fall": number(cap["fall"]),
            "rise_range": index(cap["rise_range"]),
            "fall_range": index(cap["fall_range"]),
        })
    leakage = [{"when": state["when"], "value": number(state["power_pw"])} for state in data["leakage"]]
    return {
        "name": cell.name,
        "area": number(kit.cell_area(cell.name, lef)),
        "function": cell.function,
        "output": cell.output,
        "max_capacitance": number(data["loads"][-1]),
        "template": template,
        "power_template": "energy_" + template[len("delay_"):],
        "index_1": index(data["slews"]),
        "index_2": index(data["loads"]),
        "leakage": leakage,
        "leakage_mean": number(np.mean([state["power_pw"] for state in data["leakage"]])),
        "inputs": inputs,
        "timings": _timing_groups(cell, data),
        "powers": _power_groups(cell, data),
    }


# sigma tables

OCV_GROUPS = ("ocv_sigma_cell_rise", "ocv_sigma_rise_transition", "ocv_sigma_cell_fall", "ocv_sigma_fall_transition")


def read_pocv(path, corner_name):
    """The pocv stage's tables for one corner, by (cell, pin, when)."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"sigma tables missing: {path} (run 'abvar pocv')")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LibertyError(f"sigma tables {path} cannot be read: {error}") from None
    for key in ("seeds", "samples", "grids", "groups", "models", "mc_command"):
        if key not in data:
            raise LibertyError(f"sigma tables {path} have no '{key}'")
    groups = {}
    for group in data["groups"]:
        if group.get("corner") != corner_name:
            continue
        missing = [key for key in ("cell", "pin", "when", "label", "passed", "tables") if key not in group]
        if missing:
            raise LibertyError(f"sigma tables {path} hold a group at {corner_name} without {', '.join(missing)}")
        key = (group["cell"], group["pin"], group["when"])
        if key in groups:
            raise LibertyError(f"{path}: {group['cell']} from {group['pin']} when '{group['when']}' "
                               f"appears twice at {corner_name}")
        groups[key] = group
    if not groups:
        raise LibertyError(f"{path} has no sigma tables for {corner_name}")
    return data, groups


def corner_seeds(data, path, corner_name):
    """First and last seed of the local study at a mission corner."""
    seeds = data["seeds"] if isinstance(data["seeds"], dict) else {}
    try:
        found = sampleplan.recorded(seeds.get(corners.case_of(corner_name)), data["samples"],
                                    f"sigma tables {path} at {corner_name}")
    except sampleplan.SamplePlanError as problem:
        raise LibertyError(str(problem)) from None
    return found[0], found[-1]


def sigma_template(grid):
    return f"sigma_{len(grid['slews_ns'])}x{len(grid['loads_pf'])}_{number(grid['loads_pf'][-1]).replace('.', 'p')}"


def _ocv_tables(group, grid):
    """The Liberty groups of one timing group's sigma tables, as the template writes them."""
    shape = (len(grid["slews_ns"]), len(grid["loads_pf"]))
    written = []
    for name in OCV_GROUPS:
        found = group["tables"].get(name)
        if found is None:
            raise LibertyError(f"{group['cell']} {group['label']}: no {name}")
        if found.get("sigma_type") == "early_and_late":
            sides = [("early_and_late", found.get("values"))]
        elif found.get("sigma_type") == "separate":
            sides = [("early", found.get("early")), ("late", found.get("late"))]
        else:
            raise LibertyError(f"{group['cell']} {group['label']}: {name} has sigma_type {found.get('sigma_type')!r}")
        for sigma_type, values in sides:
            try:
                array = np.array(values, dtype=float)
            except (TypeError, ValueError):
                array = None
            if array is None or array.shape != shape or not np.all(np.isfinite(array)) or np.any(array < 0):
                raise LibertyError(f"{group['cell']} {group['label']}: {name} {sigma_type} is not a "
                                   f"{shape[0]} by {shape[1]} table of sigmas")
            written.append({"group": name, "sigma_type": sigma_type, "values": table(array.tolist())})
    return written


def write(build, corner, cell_names, command, out=None, lef=None, origin=None, pocv=None):
    """One Liberty file for a corner; `pocv` names the pocv stage's result, whose passed tables go in."""
    cells = []
    templates = {}
    sigma_templates = {}
    netlists = []
    max_transition = 0.0
    sigma = None
    if pocv is not None:
        sigma_data, sigma_groups = read_pocv(pocv, corner.name)
        sigma = {"seeds": corner_seeds(sigma_data, pocv, corner.name),
                 "samples": sigma_data["samples"], "command": sigma_data["mc_command"],
                 "section": sigma_data["models"]["sections"][corners.case_of(corner.name)],
                 "cells": [], "left_out": []}
    for name in cell_names:
        data = libtables.read_nldm(Path(build) / "nldm" / corner.name / f"{name}.json")
        if data["corner"] != corner.name or data["cell"] != name:
            raise LibertyError(f"nldm result for {name} at {corner.name} names {data['cell']} at {data['corner']}")
        context = cell_context(data, lef)
        # a cell has sigma tables at the corners where the local study ran it
        if sigma is not None and name in {cell_name for cell_name, _, _ in sigma_groups}:
            grid = sigma_data["grids"][name]
            template_name = sigma_template(grid)
            sigma_templates[template_name] = {"name": template_name, "index_1": index(grid["slews_ns"]),
                                              "index_2": index(grid["loads_pf"])}
            for timing in context["timings"]:
                group = sigma_groups.get((name, timing["pin"], timing["when"]))
                if group is None:
                    raise LibertyError(f"{name} from {timing['pin']} when '{timing['when']}' has no sigma "
                                       f"tables at {corner.name} in {pocv}")
                if not group["passed"]:
                    sigma["left_out"].append(f"{name} {group['label']}")
                    continue
                timing["ocv"] = _ocv_tables(group, grid)
                timing["ocv_template"] = template_name
                timing["ocv_index_1"] = index(grid["slews_ns"])
                timing["ocv_index_2"] = index(grid["loads_pf"])
            if any("ocv" in timing for timing in context["timings"]):
                sigma["cells"].append(name)
        cells.append(context)
        templates[context["template"]] = {
            "name": context["template"],
            "power_name": context["power_template"],
            "index_1": context["index_1"],
            "index_2": context["index_2"],
        }
        netlists.append(f"build/extracted/{name}.spice")
        max_transition = max(max_transition, data["slews"][-1])
    text = _environment.get_template("library.lib").render(
        name=corners.library_name(corner.name),
        corner=corner,
        kit=kit.PDK,
        netlists=netlists,
        command=command,
        origin=origin,
        max_transition=number(max_transition),
        templates=list(templates.values()),
        sigma_templates=list(sigma_templates.values()),
        sigma=sigma,
        cells=cells,
    )
    out = Path(out) if out else Path(build) / "lib" / f"{corners.library_name(corner.name)}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
