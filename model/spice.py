import ast
import math
import operator
import re

from model import ModelError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
FUNCTIONS = {"sqrt": math.sqrt, "abs": abs}


def number(token):
    """A SPICE number with its scale suffix (26n, 1.4g, 1meg, 0.85)."""
    found = NUMBER.match(token.strip().lower())
    if not found:
        raise ModelError(f"not a number: {token!r}")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def evaluate(text, params):
    """A value, a parameter name or a braced expression of them."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        return number(text)
    except ModelError:
        pass
    try:
        tree = ast.parse(re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[tgkmunpf])\b",
                                lambda m: repr(number(m.group(0))), text.lower()), mode="eval")
    except SyntaxError:
        raise ModelError(f"cannot read the expression {text!r}") from None
    return _value(tree.body, params, text)


def _value(node, params, text):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id not in params:
            raise ModelError(f"{text!r} names {node.id}, which is not a parameter")
        return params[node.id]
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_value(node.left, params, text), _value(node.right, params, text))
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_value(node.operand, params, text))
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
        return FUNCTIONS[node.func.id](*[_value(arg, params, text) for arg in node.args])
    raise ModelError(f"cannot read the expression {text!r}")


def lines(text):
    """Logical lines, continuations joined, comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ModelError("a continuation line with nothing to continue")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subckt(text, name):
    """(ports, body lines) of one .subckt in a netlist text."""
    ports, body, inside = None, [], False
    for line in lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if ports is not None:
                raise ModelError(f"{name} is defined twice")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            inside = True
        elif head == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise ModelError(f"no .subckt {name}")
    if inside:
        raise ModelError(f".subckt {name} has no .ends")
    return ports, body


def assignments(words):
    """name=value pairs of a line, keys in lower case."""
    found = {}
    for word in " ".join(words).replace(" = ", "=").split():
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise ModelError(f"cannot read {word!r}")
            found[key.lower()] = value
    return found
