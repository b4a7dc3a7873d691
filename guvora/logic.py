"""Liberty functions: parsed once, evaluated for arcs and written as Verilog."""

import itertools
import re

from guvora import Error

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")
BINARY = ("|", "^", "&")


class Function:
    """A Boolean function in Liberty syntax (! & | ^ and parentheses)."""

    def __init__(self, text):
        self.text = text
        self.tokens = self._tokenise(text)
        self.position = 0
        self.tree = self._binary()
        if self.position != len(self.tokens):
            raise Error(f"function {text!r}: unexpected {self.tokens[self.position][1]!r}")
        self.inputs = sorted(set(self._names(self.tree)))

    # parsing
    def _tokenise(self, text):
        tokens = []
        for name, constant, other in TOKEN.findall(text):
            if name:
                tokens.append(("name", name))
            elif constant:
                tokens.append(("constant", int(constant)))
            elif other.strip():
                if other not in "!&|^()*+'":
                    raise Error(f"function {text!r}: unknown symbol {other!r}")
                tokens.append(("symbol", {"*": "&", "+": "|"}.get(other, other)))
        if not tokens:
            raise Error("empty function")
        return tokens

    def _peek(self):
        return self.tokens[self.position][1] if self.position < len(self.tokens) else None

    def _take(self):
        if self.position >= len(self.tokens):
            raise Error(f"function {self.text!r} ends early")
        token = self.tokens[self.position]
        self.position += 1
        return token

    def _binary(self, level=0):
        """Operators bind from | (loosest) through ^ to & (tightest)."""
        if level == len(BINARY):
            return self._not()
        node = self._binary(level + 1)
        while self._peek() == BINARY[level]:
            self._take()
            node = (BINARY[level], node, self._binary(level + 1))
        return node

    def _not(self):
        if self._peek() == "!":
            self._take()
            return ("!", self._not())
        node = self._atom()
        while self._peek() == "'":
            self._take()
            node = ("!", node)
        return node

    def _atom(self):
        kind, value = self._take()
        if kind == "name":
            return ("name", value)
        if kind == "constant":
            return ("constant", value)
        if value == "(":
            node = self._binary()
            if self._take()[1] != ")":
                raise Error(f"function {self.text!r}: unbalanced parentheses")
            return node
        raise Error(f"function {self.text!r}: unexpected {value!r}")

    def _names(self, node):
        if node[0] == "name":
            yield node[1]
        elif node[0] != "constant":
            for child in node[1:]:
                yield from self._names(child)

    # use
    def __call__(self, values):
        return self._evaluate(self.tree, values)

    def _evaluate(self, node, values):
        kind = node[0]
        if kind == "name":
            if node[1] not in values:
                raise Error(f"function {self.text!r}: no value for {node[1]}")
            return bool(values[node[1]])
        if kind == "constant":
            return bool(node[1])
        if kind == "!":
            return not self._evaluate(node[1], values)
        left, right = self._evaluate(node[1], values), self._evaluate(node[2], values)
        return {"&": left and right, "|": left or right, "^": left != right}[kind]

    def verilog(self):
        return self._verilog(self.tree)

    def _verilog(self, node):
        kind = node[0]
        if kind == "name":
            return node[1]
        if kind == "constant":
            return f"1'b{node[1]}"
        if kind == "!":
            inner = self._verilog(node[1])
            return f"~{inner}" if node[1][0] in ("name", "constant", "&", "|", "^") else f"~({inner})"
        return f"({self._verilog(node[1])} {kind} {self._verilog(node[2])})"


def arcs(function, pin):
    """Side states under which a change of pin moves the output, with the sense of each.

    Returns a list of (side state, sense), where sense is 'positive' when the
    output follows the pin and 'negative' when it opposes it.
    """
    others = [name for name in function.inputs if name != pin]
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        low, high = function({**side, pin: 0}), function({**side, pin: 1})
        if low != high:
            found.append((side, "positive" if high else "negative"))
    return found


def timing_sense(senses):
    senses = set(senses)
    if senses == {"positive"}:
        return "positive_unate"
    if senses == {"negative"}:
        return "negative_unate"
    return "non_unate"


def when(side):
    """A side state as a Liberty when condition ('B&!C'); empty for no side inputs."""
    return "&".join(name if value else f"!{name}" for name, value in sorted(side.items()))
