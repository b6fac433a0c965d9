import itertools
import re
from collections import deque
from dataclasses import dataclass
from typing import Union

SUPPLIES = ("VDD", "VSS")
BIAS_GATE = "VBN"           # tail and current sources, never a switch
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
TOKEN = re.compile(
    r"(?P<space>\s+)|(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<number>[0-9]+)"
    r"|(?P<operator>[~&|^()])|(?P<other>.)"
)
BINARY = (("|", "or"), ("^", "xor"), ("&", "and"))     # loosest first


class NetworkError(ValueError):
    pass


# FUNCTION

def _tokens(text):
    if not isinstance(text, str) or not text.strip():
        raise NetworkError(f"function {text!r}: empty expression")
    tokens = []
    for match in TOKEN.finditer(text):
        kind, value = match.lastgroup, match.group()
        if kind == "space":
            continue
        if kind == "other":
            raise NetworkError(f"function {text!r}: bad character {value!r} at {match.start()}")
        if kind == "number" and value not in ("0", "1"):
            raise NetworkError(f"function {text!r}: constant {value} is neither 0 nor 1")
        tokens.append((kind, value))
    return tokens


def _check_names(names, what):
    if isinstance(names, str):
        raise NetworkError(f"{what} must be a list of names, got the string {names!r}")
    names = list(names)
    for name in names:
        if not isinstance(name, str) or not NAME.match(name):
            raise NetworkError(f"{what}: {name!r} is not a net name")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise NetworkError(f"{what}: {', '.join(repeated)} given more than once")
    return names


def parse_function(text, inputs):
    inputs = _check_names(inputs, "inputs")
    tokens = _tokens(text)
    position = 0

    def fail(reason):
        raise NetworkError(f"function {text!r}: {reason}")

    def peek():
        return tokens[position][1] if position < len(tokens) else None

    def binary(depth):
        nonlocal position
        if depth == len(BINARY):
            return unary()
        symbol, operation = BINARY[depth]
        left = binary(depth + 1)
        while peek() == symbol:
            position += 1
            left = (operation, left, binary(depth + 1))
        return left

    def unary():
        nonlocal position
        if position == len(tokens):
            fail("operand missing at the end")
        kind, value = tokens[position]
        position += 1
        if value == "~":
            return ("not", unary())
        if value == "(":
            inner = binary(0)
            if peek() != ")":
                fail("unbalanced parenthesis")
            position += 1
            return inner
        if kind == "name":
            if value not in inputs:
                fail(f"unknown name {value}, the inputs are {', '.join(inputs) or 'none'}")
            return ("input", value)
        if kind == "number":
            return ("constant", value == "1")
        fail(f"operand missing before {value!r}")

    function = binary(0)
    if position < len(tokens):
        value = tokens[position][1]
        fail("unbalanced parenthesis" if value == ")" else f"operator missing before {value!r}")
    return function


def evaluate(function, vector):
    operation = function[0] if isinstance(function, tuple) and function else None
    if operation == "input":
        name = function[1]
        if name not in vector:
            raise NetworkError(f"vector {vector} has no value for input {name}")
        value = vector[name]
        if value not in (True, False):
            raise NetworkError(f"vector {vector}: input {name} is {value!r}, not 0 or 1")
        return bool(value)
    if operation == "constant":
        return function[1]
    if operation == "not":
        return not evaluate(function[1], vector)
    if operation in ("and", "or", "xor"):
        left, right = evaluate(function[1], vector), evaluate(function[2], vector)
        return {"and": left and right, "or": left or right, "xor": left != right}[operation]
    raise NetworkError(f"{function!r} is not a parsed function")


def _values(function, names, fixed):
    free = [name for name in names if name not in fixed]
    for bits in itertools.product((False, True), repeat=len(free)):
        yield evaluate(function, {**fixed, **dict(zip(free, bits))})


def _constant(function, names, fixed):
    values = set(_values(function, names, fixed))
    return values.pop() if len(values) == 1 else None


def _depends(function, names, fixed, name):
    low = list(_values(function, names, {**fixed, name: False}))
    high = list(_values(function, names, {**fixed, name: True}))
    return low != high


# TREE

@dataclass
class Pair:
    input: str
    node: str                       # common source
    high: Union["Pair", str]        # drain of the input device
    low: Union["Pair", str]         # drain of the input_N device


def tree(function_text, levels, tail="T", output="Y"):
    levels = _check_names(levels, "levels")
    if not levels:
        raise NetworkError(f"function {function_text!r}: no levels")
    named = [value for kind, value in _tokens(function_text) if kind == "name"]
    names = levels + [name for name in dict.fromkeys(named) if name not in levels]
    function = parse_function(function_text, names)

    for name in names[len(levels):]:
        if _depends(function, names, {}, name):
            raise NetworkError(f"function {function_text!r} depends on {name}, which is not a level")
    for name in levels:
        if not _depends(function, names, {}, name):
            raise NetworkError(f"function {function_text!r} does not need level {name}")

    outputs = {True: output + "_N", False: output}
    for net in (tail, *outputs.values()):
        if net in levels or re.fullmatch(r"P[0-9]*", net):
            raise NetworkError(f"net {net} clashes with a level or an internal node name")
    nodes = (f"P{count}" if count else "P" for count in itertools.count())

    # A cofactor skips every level it does not depend on.
    def make(fixed, below, node):
        for position in range(below - 1, -1, -1):
            if _depends(function, names, fixed, levels[position]):
                return Pair(levels[position], node, None, None), position
        raise NetworkError(f"function {function_text!r}: no level left for {fixed}")

    root, position = make({}, len(levels), tail)
    queue = deque([(root, position, {})])
    while queue:
        pair, position, fixed = queue.popleft()
        for polarity, side in ((True, "high"), (False, "low")):
            branch = {**fixed, pair.input: polarity}
            value = _constant(function, names, branch)
            if value is None:
                child, level = make(branch, position, next(nodes))
                queue.append((child, level, branch))
                setattr(pair, side, child)
            else:
                setattr(pair, side, outputs[value])
    return root


def devices(pair):
    if not isinstance(pair, Pair):
        raise NetworkError(f"{pair!r} is not a Pair")
    found = []
    queue = deque([pair])
    while queue:
        current = queue.popleft()
        for gate, branch in ((current.input, current.high), (current.input + "_N", current.low)):
            if isinstance(branch, Pair):
                found.append((gate, branch.node, current.node))
                queue.append(branch)
            elif isinstance(branch, str) and branch:
                found.append((gate, branch, current.node))
            else:
                raise NetworkError(f"pair {current.input} at {current.node}: branch {branch!r}")
    return found


# CONDUCTION

def _switches(devices):
    if not devices:
        raise NetworkError("no devices to check")
    found = []
    for device in devices:
        if not isinstance(device, (tuple, list)) or len(device) not in (3, 9):
            raise NetworkError(f"device {device!r} is neither (gate, drain, source) nor a netlist device")
        if len(device) == 3:
            gate, drain, source = device
            fingers = 1
        else:
            name, kind, drain, gate, source, _, _, _, fingers = device
            if kind not in ("nmos", "pmos"):
                raise NetworkError(f"device {name}: unknown kind {kind!r}")
            if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
                raise NetworkError(f"device {name}: ng = {fingers!r} is not a finger count")
            if kind != "nmos":
                continue
        for net in (gate, drain, source):
            if not isinstance(net, str) or not net:
                raise NetworkError(f"device {device!r}: net {net!r} is not a net name")
        if gate != BIAS_GATE:
            found.append((gate, drain, source, fingers))
    if not found:
        raise NetworkError("no NMOS switch among the devices")
    return found


def _check_outputs(outputs, tail):
    if isinstance(outputs, str):
        raise NetworkError(f"outputs must be a list of nets, got the string {outputs!r}")
    outputs = tuple(outputs)
    if len(set(outputs)) != len(outputs) or tail in outputs:
        raise NetworkError(f"outputs {outputs} must be distinct and apart from the tail {tail}")
    return outputs


def _on_tail(switches, tail):
    if not any(tail in (drain, source) for _, drain, source, _ in switches):
        raise NetworkError(f"tail net {tail} is on no NMOS switch")


def _check_literals(literals, inputs=None):
    if not isinstance(literals, dict) or not literals:
        raise NetworkError(f"literals {literals!r} is not a map of gate nets")
    for gate, literal in literals.items():
        if (not isinstance(literal, tuple) or len(literal) != 2 or literal[1] not in (True, False)
                or (inputs is not None and literal[0] not in inputs)):
            raise NetworkError(f"literal for gate {gate}: {literal!r} is not (input, polarity)")


def _is_on(gate, literals, vector):
    if gate == "VDD":
        return True
    if gate == "VSS":
        return False
    if gate not in literals:
        raise NetworkError(f"gate net {gate} is neither a supply nor in the literal map")
    name, polarity = literals[gate]
    if name not in vector:
        raise NetworkError(f"vector {vector} has no value for input {name} (gate {gate})")
    if vector[name] not in (True, False):
        raise NetworkError(f"vector {vector}: input {name} is {vector[name]!r}, not 0 or 1")
    return bool(vector[name]) == polarity


def conducts(devices, tail, outputs, literals, vector):
    switches = _switches(devices)
    outputs = _check_outputs(outputs, tail)
    _check_literals(literals)
    _on_tail(switches, tail)

    links = {}
    for gate, drain, source, _ in switches:
        if _is_on(gate, literals, vector):
            links.setdefault(drain, set()).add(source)
            links.setdefault(source, set()).add(drain)

    # Outputs and supplies end a path, current never passes through them.
    reached, seen, stack = set(), {tail}, [tail]
    while stack:
        net = stack.pop()
        for neighbour in links.get(net, ()):
            if neighbour in seen:
                continue
            seen.add(neighbour)
            if neighbour in outputs:
                reached.add(neighbour)
            elif neighbour not in SUPPLIES:
                stack.append(neighbour)
    return reached


def check(devices, function_text, inputs, tail="T", outputs=("Y", "Y_N"), literals=None):
    inputs = _check_names(inputs, "inputs")
    function = parse_function(function_text, inputs)
    switches = _switches(devices)
    outputs = _check_outputs(outputs, tail)
    if len(outputs) != 2:
        raise NetworkError(f"outputs {outputs} must be exactly a true and a complement net")
    _on_tail(switches, tail)
    if literals is None:
        literals = {}
        for name in inputs:
            literals[name] = (name, True)
            literals[name + "_N"] = (name, False)
    _check_literals(literals, inputs)

    problems = []
    for bits in itertools.product((False, True), repeat=len(inputs)):
        vector = dict(zip(inputs, bits))
        wanted = outputs[1] if evaluate(function, vector) else outputs[0]
        reached = [net for net in outputs if net in conducts(devices, tail, outputs, literals, vector)]
        label = " ".join(f"{name}={int(value)}" for name, value in vector.items())
        if not reached:
            problems.append(f"{label}: current reaches no output")
        elif len(reached) > 1:
            problems.append(f"{label}: current reaches {' and '.join(reached)}")
        elif reached[0] != wanted:
            problems.append(f"{label}: current reaches {reached[0]}, the function wants {wanted}")
    return problems


# PULL NETWORKS

def pull_networks(devices, tail, outputs):
    switches = [switch for switch in _switches(devices) if switch[0] != "VSS"]
    outputs = _check_outputs(outputs, tail)
    _on_tail(switches, tail)

    links = {}
    for _, drain, source, _ in switches:
        if drain != source:
            links.setdefault(drain, set()).add(source)
            links.setdefault(source, set()).add(drain)

    # every simple path from the tail, small cells only
    used = {output: set() for output in outputs}
    path = [tail]

    def walk(net):
        for neighbour in links.get(net, ()):
            if neighbour in path or neighbour in SUPPLIES:
                continue
            path.append(neighbour)
            if neighbour in outputs:
                used[neighbour].update(frozenset(step) for step in zip(path, path[1:]))
            else:
                walk(neighbour)
            path.pop()

    walk(tail)
    return {
        output: [(gate, drain, source)
                 for gate, drain, source, fingers in switches
                 if frozenset((drain, source)) in used[output]
                 for _ in range(fingers)]
        for output in outputs
    }
