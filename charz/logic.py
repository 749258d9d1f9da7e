"""Liberty boolean functions"""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])\b|(.))")


class FunctionError(Exception):
    pass


def tokens(text):
    found = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!'&*|+^()":
            raise FunctionError(f"cannot read function '{text}': unexpected '{symbol}'")
        found.append(name or constant or symbol)
        position = match.end()

        # Keep a space between two operands, since Liberty reads it as AND
        if (match.end() < len(text) and text[match.end()].isspace()
                and (name or constant or symbol in ")'")):
            rest = text[match.end():].lstrip()
            if rest and (rest[0].isalnum() or rest[0] in "_!("):
                found.append("&")
    return found


class Parser:
    """Recursive descent that binds NOT first, then XOR, AND and OR, as Liberty does"""

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self):
        item = self.peek()
        if item is None:
            raise FunctionError(f"cannot read function '{self.text}': it ends early")
        self.position += 1
        return item

    def parse(self):
        if not self.items:
            raise FunctionError("cannot read an empty function")
        tree = self.disjunction()
        if self.peek() is not None:
            raise FunctionError(f"cannot read function '{self.text}': unexpected '{self.peek()}'")
        return tree

    def disjunction(self):
        tree = self.conjunction()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.conjunction())
        return tree

    def conjunction(self):
        tree = self.exclusive()
        while self.peek() in ("&", "*"):
            self.take()
            tree = ("and", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.negation()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.negation())
        return tree

    def negation(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.negation())
        tree = self.operand()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def operand(self):
        item = self.take()
        if item == "(":
            tree = self.disjunction()
            if self.take() != ")":
                raise FunctionError(f"cannot read function '{self.text}': unbalanced parenthesis")
            return tree
        if item in ("0", "1"):
            return ("const", int(item))
        if item[0].isalpha() or item[0] == "_":
            return ("pin", item)
        raise FunctionError(f"cannot read function '{self.text}': unexpected '{item}'")


def tree_pins(tree):
    """The pins that a function tree names, in order of first use."""
    found = []

    def walk(node):
        if node[0] == "pin":
            if node[1] not in found:
                found.append(node[1])
        elif node[0] != "const":
            for child in node[1:]:
                walk(child)

    walk(tree)
    return found


class Function:
    def __init__(self, text):
        self.text = text
        self.tree = Parser(text).parse()

    def pins(self):
        return tree_pins(self.tree)

    def value(self, levels):
        def walk(node):
            kind = node[0]
            if kind == "const":
                return node[1]
            if kind == "pin":
                if node[1] not in levels:
                    raise FunctionError(f"no level for pin {node[1]} of function '{self.text}'")
                return levels[node[1]]
            if kind == "not":
                return 1 - walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]

        return walk(self.tree)


def states(pins):
    """Every assignment of the pins, the first pin changing slowest"""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def condition(levels):
    """Liberty condition such as '!S0&S1' for a set of levels"""
    if not levels:
        return ""
    return "&".join(name if level else f"!{name}" for name, level in levels.items())


def sensitising(function, pin, inputs):
    """Side states under which the pin moves the output, with the arc's sense"""
    others = [name for name in inputs if name != pin]
    found = []
    senses = set()
    for side in states(others):
        low = function.value({**side, pin: 0})
        high = function.value({**side, pin: 1})
        if low != high:
            found.append(side)
            senses.add("positive_unate" if high > low else "negative_unate")
    if not found:
        return [], None
    if len(senses) > 1:
        return found, "non_unate"
    return found, senses.pop()
