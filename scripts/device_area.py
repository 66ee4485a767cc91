#!/usr/bin/env python3
"""Device area of the analog core outside the capacitor array, from the SPICE netlists.

A transistor counts its channel and both junctions, W x (L + 2 x 0.29 um), as the schematics
give their junction areas. A poly resistor counts W x L. Kit standard cells count their
placement area from the kit's LEF.
"""
import argparse
import ast
import operator
import re
import sys
from pathlib import Path

JUNCTION_UM = 0.29
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
FUNCTIONS = {"max": max, "min": min}
TOKEN = re.compile(r"[^\s=]+=\{[^}]*\}|\S+")


class AreaError(Exception):
    pass


def evaluate(text, names):
    """A netlist value: a number with an optional SI suffix, or a {expression} of parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return expression(ast.parse(text[1:-1], mode="eval").body, names)
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(u|n|p|f|m|k)?", text, re.I)
    if not match:
        if text in names:
            return names[text]
        raise AreaError(f"value {text!r} is neither a number nor a parameter")
    scale = {None: 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}[match[2] and match[2].lower()]
    return float(match[1]) * scale


def expression(node, names):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id not in names:
            raise AreaError(f"parameter {node.id} is not set")
        return names[node.id]
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](expression(node.left, names), expression(node.right, names))
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
        return FUNCTIONS[node.func.id](*(expression(argument, names) for argument in node.args))
    raise AreaError(f"unsupported expression {ast.unparse(node)!r}")


def assignments(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def logical_lines(text):
    """The netlist's lines with comments dropped and "+" continuations joined to their line."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError("a continuation line with no line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(paths):
    """Every .subckt of the files: its default parameters and its element lines."""
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            words = TOKEN.findall(line)
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = {"defaults": assignments(words[2:]), "params": {}, "elements": []}
                subcircuits[words[1]] = current
            elif keyword == ".ends":
                current = None
            elif current is None:
                continue
            elif keyword == ".param":
                current["params"].update(assignments(words[1:]))
            elif keyword[0] == "x":
                current["elements"].append(words)
    return subcircuits


def read_cell_areas(lef):
    """Placement area of each standard cell of a LEF, um2."""
    areas = {}
    cell = None
    for line in Path(lef).read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            cell = words[1]
        elif words[:1] == ["SIZE"] and cell:
            areas[cell] = float(words[1]) * float(words[3])
    if not areas:
        raise AreaError(f"{lef}: no cell sizes")
    return areas


def area(name, subcircuits, cell_areas, skip, names=None):
    """Device area of one instance of subcircuit name, um2, by kind of device."""
    if name not in subcircuits:
        raise AreaError(f"subcircuit {name} is not in the netlists")
    subcircuit = subcircuits[name]
    scope = {key: evaluate(value, {}) for key, value in subcircuit["defaults"].items()}
    scope.update(names or {})
    for key, value in subcircuit["params"].items():
        scope[key] = evaluate(value, scope)

    totals = {"transistors": 0.0, "resistors": 0.0, "standard cells": 0.0}
    for words in subcircuit["elements"]:
        given = assignments(words)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1]
        if model in skip:
            continue
        if "fet" in model:
            width = evaluate(given["w"], scope)
            length = evaluate(given["l"], scope)
            totals["transistors"] += width * (length + 2 * JUNCTION_UM)
        elif "res_" in model:
            totals["resistors"] += evaluate(given["w"], scope) * evaluate(given["l"], scope)
        elif model in cell_areas:
            totals["standard cells"] += cell_areas[model]
        else:
            inner = area(model, subcircuits, cell_areas, skip, {key: evaluate(value, scope) for key, value in given.items()})
            for kind in totals:
                totals[kind] += inner[kind]
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--top", default="sar_analog")
    parser.add_argument("--skip", nargs="*", default=["cdac"], help="subcircuits drawn and measured apart")
    parser.add_argument("--lef", required=True)
    args = parser.parse_args(argv)
    try:
        totals = area(args.top, read_subcircuits(args.netlists), read_cell_areas(args.lef), set(args.skip))
    except (AreaError, KeyError, OSError, SyntaxError) as error:
        print(f"device_area: {error}", file=sys.stderr)
        return 1
    for kind, value in totals.items():
        print(f"{kind.replace(' ', '_')}_um2 = {value:.1f}")
    print(f"devices_um2 = {sum(totals.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
