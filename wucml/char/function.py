import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def _tokens(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, literal, symbol = match.groups()
        if symbol is not None and symbol not in "~!&|^()":
            raise FunctionError(f"{text!r}: {symbol!r} is not a logic operator")
        tokens.append(name or literal or symbol)
        position = match.end()
    return tokens


class Expression:
    """A Verilog-style function of the cell's true inputs (~ or !, &, ^, |, parentheses)."""

    BINDING = {"|": 1, "^": 2, "&": 3}

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        if not self.tokens:
            raise FunctionError("empty function")
        self.position = 0
        self.tree = self._binary(0)
        if self.position != len(self.tokens):
            raise FunctionError(f"{text!r}: unexpected {self.tokens[self.position]!r}")
        self.inputs = sorted(self._names(self.tree))

    def _next(self):
        if self.position >= len(self.tokens):
            raise FunctionError(f"{self.text!r} ends too early")
        token = self.tokens[self.position]
        self.position += 1
        return token

    def _unary(self):
        token = self._next()
        if token in ("~", "!"):
            return ("not", self._unary())
        if token == "(":
            inner = self._binary(0)
            if self._next() != ")":
                raise FunctionError(f"{self.text!r}: unbalanced parentheses")
            return inner
        if token in ("0", "1"):
            return ("const", int(token))
        if token in self.BINDING or token == ")":
            raise FunctionError(f"{self.text!r}: unexpected {token!r}")
        return ("name", token)

    def _binary(self, least):
        left = self._unary()
        while self.position < len(self.tokens):
            operator = self.tokens[self.position]
            binding = self.BINDING.get(operator)
            if binding is None or binding < least:
                break
            self.position += 1
            left = (operator, left, self._binary(binding + 1))
        return left

    def _names(self, node):
        if node[0] == "name":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    def __call__(self, values):
        def value(node):
            kind = node[0]
            if kind == "name":
                if node[1] not in values:
                    raise FunctionError(f"{self.text!r}: no value for {node[1]}")
                return 1 if values[node[1]] else 0
            if kind == "const":
                return node[1]
            if kind == "not":
                return 1 - value(node[1])
            left, right = value(node[1]), value(node[2])
            return {"&": left & right, "|": left | right, "^": left ^ right}[kind]
        return value(self.tree)

    def liberty(self):
        return self.text.replace("~", "!")


def side_states(expression, pin):
    """Each state of the other inputs under which pin moves the output, with the output's sense."""
    if pin not in expression.inputs:
        raise FunctionError(f"{expression.text!r} does not depend on {pin}")
    others = [name for name in expression.inputs if name != pin]
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        low = expression({**side, pin: 0})
        high = expression({**side, pin: 1})
        if low != high:
            states.append((side, "positive_unate" if high else "negative_unate"))
    return states


def when(side):
    """A Liberty when condition for a side state; empty for none."""
    return " & ".join(name if value else f"!{name}" for name, value in sorted(side.items()))
