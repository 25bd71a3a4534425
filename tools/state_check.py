#!/usr/bin/env python3
"""Fails a run whose .ic lines name a node that its netlist does not have."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IC_NODE = re.compile(r"v\(\s*([^)\s,]+)\s*\)", re.IGNORECASE)

# Node count of each element letter; subcircuit calls are read apart.
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "e": 4, "g": 4, "f": 2, "h": 2, "m": 4, "q": 3}


class StateError(Exception):
    pass


def logical_lines(path, seen):
    """Lines of a deck with continuations joined and project includes read in place."""
    path = path.resolve()
    if path in seen:
        return
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StateError(f"cannot read {path}: {error}") from error
    current = None
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip()
        if line.startswith("+"):
            if current is not None:
                current += " " + line[1:]
            continue
        if current is not None:
            yield from expand(current, path, seen)
        current = line
    if current is not None:
        yield from expand(current, path, seen)


def expand(line, path, seen):
    words = line.split()
    if words and words[0].lower() == ".include":
        target = (path.parent / words[1].strip("'\"")).resolve()
        # Kit models hold no node that a state names, so only the run's and the project's files are read.
        if path.parent in target.parents or ROOT in target.parents:
            yield from logical_lines(target, seen)
        return
    yield line


class Circuit:
    def __init__(self):
        self.nodes = set()
        self.instances = {}


def parse(deck):
    top = Circuit()
    circuits = {}
    states = []
    stack = [top]
    in_control = False
    for line in logical_lines(deck, set()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        if in_control or keyword.startswith(".") and keyword not in (".subckt", ".ends", ".ic"):
            continue
        if keyword == ".subckt":
            circuit = Circuit()
            circuit.nodes.update(word.lower() for word in words[2:] if "=" not in word)
            circuits[words[1].lower()] = circuit
            stack.append(circuit)
        elif keyword == ".ends":
            if len(stack) > 1:
                stack.pop()
        elif keyword == ".ic":
            states += [node.lower() for node in IC_NODE.findall(line)]
        elif keyword[0] == "x":
            terminals = [word for word in words[1:] if "=" not in word]
            stack[-1].instances[keyword] = terminals[-1].lower()
            stack[-1].nodes.update(word.lower() for word in terminals[:-1])
        elif keyword[0] in NODE_COUNT:
            stack[-1].nodes.update(word.lower() for word in words[1:1 + NODE_COUNT[keyword[0]]])
    return top, circuits, states


def exists(name, top, circuits):
    *path, node = name.split(".")
    circuit = top
    for instance in path:
        if instance not in circuit.instances:
            return False
        circuit = circuits.get(circuit.instances[instance])
        if circuit is None:
            return False
    return node in circuit.nodes


def check(folder):
    decks = sorted(folder.glob("*.sp"))
    if not decks:
        raise StateError(f"no deck in {folder}")
    missing, count = [], 0
    for deck in decks:
        top, circuits, states = parse(deck)
        count += len(states)
        missing += [name for name in states if not exists(name, top, circuits)]
    if missing:
        shown = ", ".join(missing[:5])
        raise StateError(f"{len(missing)} of {count} initial states name no node: {shown}")
    return count


def main():
    try:
        check(Path(os.environ["SIGNOFF_DIR"]))
    except KeyError:
        sys.exit("state_check: SIGNOFF_DIR is not set")
    except StateError as error:
        sys.exit(f"state_check: {error}")


if __name__ == "__main__":
    main()
