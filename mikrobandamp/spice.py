import ast
import operator
import re

_SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_NUMBER = re.compile(r"((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?(?![\w.])", re.IGNORECASE)
_NAME = re.compile(r"[a-z_]\w*", re.IGNORECASE)
_OPERATOR = re.compile(r"\*\*|[-+*/^()]")
_ASSIGNMENT = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=,]+)")
_WORD = re.compile(r"(?:\{[^}]*\}|'[^']*'|[^\s{}'])+")
_BINARY = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
           ast.Div: operator.truediv, ast.Pow: operator.pow}
_UNARY = {ast.UAdd: operator.pos, ast.USub: operator.neg}


def parse_spice_value(text, params=None):
    """Evaluate a .param value such as 200p, 1.5MEG, {2*3.14159*fq*l/q} to a float.

    Numbers take the SPICE scale suffixes, and an expression may use + - * /
    ^ ** and parentheses on names already in params. Anything else, such as
    a function call or a number with a unit (200pH), raises ValueError.
    """
    params = {} if params is None else params
    value = text.strip()
    if len(value) >= 2 and (value[0], value[-1]) in (("{", "}"), ("'", "'")):
        value = value[1:-1].strip()

    # TOKENS TO A PYTHON EXPRESSION
    pieces = []
    position = 0
    while position < len(value):
        if value[position].isspace():
            position += 1
            continue
        number = _NUMBER.match(value, position)
        name = _NAME.match(value, position)
        symbol = _OPERATOR.match(value, position)
        if number:
            scale = _SUFFIXES[number.group(2).lower()] if number.group(2) else 1.0
            pieces.append(repr(float(number.group(1)) * scale))
            position = number.end()
        elif name:
            key = name.group(0).lower()
            if key not in params:
                raise ValueError(f"unknown name '{name.group(0)}' in SPICE value '{text}'")
            pieces.append(repr(params[key]))
            position = name.end()
        elif symbol:
            pieces.append("**" if symbol.group(0) == "^" else symbol.group(0))
            position = symbol.end()
        else:
            raise ValueError(f"unparsable SPICE value '{text}'")
    if not pieces:
        raise ValueError(f"empty SPICE value '{text}'")

    try:
        tree = ast.parse(" ".join(pieces), mode="eval")
    except SyntaxError:
        raise ValueError(f"unparsable SPICE value '{text}'") from None
    return float(_evaluate(tree.body, text))


def _evaluate(node, text):
    if isinstance(node, ast.Constant) and isinstance(node.value, float):
        return node.value
    if isinstance(node, ast.BinOp) and type(node.op) in _BINARY:
        return _BINARY[type(node.op)](_evaluate(node.left, text), _evaluate(node.right, text))
    if isinstance(node, ast.UnaryOp) and type(node.op) in _UNARY:
        return _UNARY[type(node.op)](_evaluate(node.operand, text))
    raise ValueError(f"unsupported expression in SPICE value '{text}'")


def read_spice_params(path):
    """Collect every .param assignment of a SPICE file into a dict of floats.

    Names are lower case, as SPICE does not distinguish case, and a value may
    refer to names assigned before it. A later assignment of the same name
    wins, as in ngspice. Parameters local to a subcircuit are read like any
    other.
    """
    params = {}
    for statement in statements(path):
        words = statement.split(None, 1)
        if words[0].lower() != ".param":
            continue
        body = words[1].strip() if len(words) > 1 else ""
        if not body:
            raise ValueError(f"{path}: empty .param statement")
        position = 0
        while position < len(body):
            match = _ASSIGNMENT.match(body, position)
            if not match:
                raise ValueError(f"{path}: cannot parse '{body[position:].strip()}' in .param")
            try:
                params[match.group(1).lower()] = parse_spice_value(match.group(2), params)
            except (ValueError, ZeroDivisionError, OverflowError) as error:
                raise ValueError(f"{path}: {error}") from None
            position = match.end()
            while position < len(body) and body[position] in " \t,":
                position += 1
    return params


def read_subcircuits(paths):
    """Subcircuit instances of the SPICE files, as {subcircuit: [(instance, cell, params)]}.

    Only X lines inside a .subckt are kept. cell is the subcircuit or kit cell
    that the line calls, and params holds its name=value words as text. Every
    name is lower case. A subcircuit defined twice raises ValueError, because
    ngspice would quietly take one of the two.
    """
    subcircuits = {}
    for path in paths:
        name = body = None
        for statement in statements(path):
            words = _WORD.findall(re.sub(r"\s*=\s*", "=", statement.lower()))
            if words[0] == ".subckt":
                if len(words) < 2 or "=" in words[1]:
                    raise ValueError(f"{path}: .subckt without a name")
                if body is not None:
                    raise ValueError(f"{path}: .subckt {words[1]} inside another subcircuit")
                name = words[1]
                if name in subcircuits:
                    raise ValueError(f"{path}: subcircuit {name} is defined twice")
                body = subcircuits[name] = []
            elif words[0] == ".ends":
                if body is None:
                    raise ValueError(f"{path}: .ends without .subckt")
                body = None
            elif body is not None and words[0].startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word and word != "params:"]
                if not nodes:
                    raise ValueError(f"{path}: {words[0]} calls no subcircuit")
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                body.append((words[0], nodes[-1], params))
        if body is not None:
            raise ValueError(f"{path}: .subckt {name} has no .ends")
    return subcircuits


def instance_params(path, instance):
    """The name=value words of one X line of a SPICE file, evaluated to floats."""
    wanted = instance.lower()
    for statement in statements(path):
        words = re.sub(r"\s*=\s*", "=", statement).split()
        if words[0].lower() == wanted:
            return {name.lower(): parse_spice_value(value)
                    for name, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
    raise ValueError(f"{path}: no instance {instance}")


def statements(path):
    """Statements of a SPICE file with comments removed and continuation lines joined."""
    joined = []
    with open(path) as deck:
        for line in deck:
            stripped = _strip_comment(line.rstrip("\n")).strip()
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+"):
                if joined:
                    joined[-1] += " " + stripped[1:]
                continue
            joined.append(stripped)
    return joined


def _strip_comment(line):
    # ngspice takes ';' anywhere and '$' after a blank as the start of a trailing comment
    return re.split(r";|\s\$", line, maxsplit=1)[0]
