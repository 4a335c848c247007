"""Boolean functions as Liberty writes them: '!(A&B)', 'A*B+!C', 'A^B'.

parse() reads one into a small tree, refusing anything else by name; a Function
evaluates it over any number of inputs, lists its truth table and writes it back
in Liberty or Verilog form. The arcs, states and stimuli of a cell are derived
from its functions (CharLib's way), so this is the one reader of them.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from lasplit.errors import LasplitError

_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!()&*|+^']|\S)")
# precedence, loosest first: | (or +), ^, & (or * or juxtaposition is not accepted)
_BINARY = (("|", "+"), ("^",), ("&", "*"))


@dataclass(frozen=True)
class Node:
    op: str                       # "var", "not", "and", "or", "xor", "const"
    args: tuple = ()
    name: str = ""

    def eval(self, env: dict[str, int]) -> int:
        if self.op == "var":
            return int(env[self.name])
        if self.op == "const":
            return int(self.name)
        vals = [a.eval(env) for a in self.args]
        if self.op == "not":
            return 1 - vals[0]
        if self.op == "and":
            return int(all(vals))
        if self.op == "or":
            return int(any(vals))
        return vals[0] ^ vals[1]


def _parse(text: str) -> Node:
    toks = [t for t in _TOKEN.findall(text)]
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def level(k: int) -> Node:
        if k == len(_BINARY):
            return unary()
        left = level(k + 1)
        while peek() in _BINARY[k]:
            take()
            right = level(k + 1)
            op = {0: "or", 1: "xor", 2: "and"}[k]
            left = Node(op, (left, right))
        return left

    def unary() -> Node:
        t = peek()
        if t == "!":
            take()
            return Node("not", (unary(),))
        if t == "(":
            take()
            inner = level(0)
            if peek() != ")":
                raise LasplitError(f"function '{text}': missing ')'")
            take()
            return postfix(inner)
        if t in ("0", "1"):
            take()
            return Node("const", name=t)
        if t is not None and re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", t):
            take()
            return postfix(Node("var", name=t))
        raise LasplitError(f"function '{text}': unexpected " + ("end" if t is None else repr(t)))

    def postfix(node: Node) -> Node:
        while peek() == "'":
            take()
            node = Node("not", (node,))
        return node

    if not toks:
        raise LasplitError("function: empty")
    tree = level(0)
    if pos != len(toks):
        raise LasplitError(f"function '{text}': unexpected {toks[pos]!r}")
    return tree


def _vars(node: Node) -> list[str]:
    if node.op == "var":
        return [node.name]
    return [v for a in node.args for v in _vars(a)]


class Function:
    """One output's function of named inputs, and of state variables (a latch's IQ, IQN:
    the Liberty `latch` group's): a function that names state is evaluated with the
    state in the environment, as an input."""

    def __init__(self, text: str, inputs: list[str] | tuple[str, ...],
                 state: list[str] | tuple[str, ...] = ()):
        self.text = text.replace(" ", "")
        self.tree = _parse(text)
        self.inputs = tuple(inputs)
        self.state = tuple(state)
        unknown = sorted(set(_vars(self.tree)) - set(self.inputs) - set(self.state))
        if unknown:
            raise LasplitError(f"function '{text}' names {', '.join(unknown)}, not inputs "
                               f"of the cell ({', '.join(self.inputs) or 'none'})"
                               + (f" nor its state ({', '.join(self.state)})" if self.state else ""))

    @property
    def stateful(self) -> bool:
        """Whether the function names a state variable."""
        return bool(set(_vars(self.tree)) & set(self.state))

    def __call__(self, state) -> int:
        """The output for a state: a tuple of bits in the order of `inputs`, or a dict."""
        env = state if isinstance(state, dict) else dict(zip(self.inputs, state))
        return self.tree.eval(env)

    def states(self) -> list[tuple[int, ...]]:
        """Every input state, in counting order (the first input the most significant)."""
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    def table(self) -> dict[tuple[int, ...], int]:
        return {s: self(s) for s in self.states()}

    def liberty(self) -> str:
        return f"({self.text})"

    def verilog(self) -> str:
        """The expression with Verilog operators: ! -> ~, * -> &, + -> |."""
        return _verilog(self.tree)

    def when(self, state) -> str:
        """A Liberty `when` of an input state: 'A&!B'."""
        bits = state if not isinstance(state, dict) else tuple(state[p] for p in self.inputs)
        return "&".join(p if b else f"!{p}" for p, b in zip(self.inputs, bits))


def _verilog(n: Node) -> str:
    if n.op == "var":
        return n.name
    if n.op == "const":
        return f"1'b{n.name}"
    if n.op == "not":
        inner = _verilog(n.args[0])      # a compound argument brings its parentheses
        return "~" + (f"({inner})" if n.args[0].op == "not" else inner)
    sym = {"and": " & ", "or": " | ", "xor": " ^ "}[n.op]
    return "(" + sym.join(_verilog(a) for a in n.args) + ")"
