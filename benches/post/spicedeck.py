#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spicedeck.py: SPICE deck reader, expressions and flattening
# ----------------------------------------------------------------------------
"""Reads an ngspice deck with its includes, evaluates parameter expressions
and flattens the instance tree into nets, devices and capacitors."""

import math
import os
import re


class DeckError(Exception):
    pass


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER_PARTS = re.compile(r"((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)$", re.I)


def number(text):
    """A SPICE number with its scale suffix (10f, 1.5meg, 2.5e-3); trailing unit letters are ignored."""
    match = NUMBER_PARTS.match(text.strip())
    if not match:
        raise DeckError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


# ----------------------------------------------------------------------------
# expressions
# ----------------------------------------------------------------------------
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?:meg|mil|[tgkmunpfa])?[a-z]*)"
                   r"|(?P<name>[A-Za-z_][\w.]*)"
                   r"|(?P<op>\*\*|<=|>=|==|!=|&&|\|\||[-+*/^(),<>!?:]))", re.I)

FUNCTIONS = {
    "sqrt": math.sqrt, "exp": math.exp, "ln": math.log, "log": math.log, "log10": math.log10,
    "abs": abs, "min": min, "max": max, "pow": math.pow, "int": lambda x: float(int(x)),
    "nint": lambda x: float(round(x)), "floor": math.floor, "ceil": math.ceil,
    "sin": math.sin, "cos": math.cos, "tan": math.tan, "atan": math.atan,
    "sinh": math.sinh, "cosh": math.cosh, "tanh": math.tanh,
    "sgn": lambda x: float((x > 0) - (x < 0)),
    "pwr": lambda x, y: math.copysign(abs(x) ** y, x),
    "ternary_fcn": lambda c, a, b: a if c else b,
    # Statistical functions return their nominal value: the decks run without process or mismatch draws.
    "agauss": lambda nominal, *rest: nominal, "gauss": lambda nominal, *rest: nominal,
    "aunif": lambda nominal, *rest: nominal, "unif": lambda nominal, *rest: nominal,
    "limit": lambda nominal, *rest: nominal,
}


def normal(text):
    """An expression's text without delimiters, spaces or case, for comparing definitions."""
    return re.sub(r"[\s{}'\"]", "", text).lower()


class Parser:
    def __init__(self, text, lookup):
        self.text = text
        self.lookup = lookup
        self.tokens = []
        position = 0
        text = text.replace("{", "(").replace("}", ")").replace("'", " ").replace('"', " ")
        while position < len(text):
            if text[position:].strip() == "":
                break
            match = TOKEN.match(text, position)
            if not match or match.end() == position:
                raise DeckError(f"cannot read the expression {self.text!r}")
            kind = match.lastgroup
            self.tokens.append((kind, match.group(kind)))
            position = match.end()
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def take(self, op=None):
        kind, value = self.peek()
        if op is not None and value != op:
            raise DeckError(f"expected {op!r} in the expression {self.text!r}")
        self.index += 1
        return kind, value

    def parse(self):
        if not self.tokens:
            raise DeckError("empty expression")
        value = self.ternary()
        if self.index != len(self.tokens):
            raise DeckError(f"cannot read the expression {self.text!r}")
        return value

    def ternary(self):
        condition = self.logical_or()
        if self.peek()[1] == "?":
            self.take("?")
            first = self.ternary()
            self.take(":")
            second = self.ternary()
            return first if condition else second
        return condition

    def logical_or(self):
        value = self.logical_and()
        while self.peek()[1] == "||":
            self.take()
            other = self.logical_and()
            value = float(bool(value) or bool(other))
        return value

    def logical_and(self):
        value = self.compare()
        while self.peek()[1] == "&&":
            self.take()
            other = self.compare()
            value = float(bool(value) and bool(other))
        return value

    def compare(self):
        value = self.additive()
        op = self.peek()[1]
        if op in ("<", ">", "<=", ">=", "==", "!="):
            self.take()
            other = self.additive()
            value = float({"<": value < other, ">": value > other, "<=": value <= other,
                           ">=": value >= other, "==": value == other, "!=": value != other}[op])
        return value

    def additive(self):
        value = self.multiplicative()
        while self.peek()[1] in ("+", "-"):
            op = self.take()[1]
            other = self.multiplicative()
            value = value + other if op == "+" else value - other
        return value

    def multiplicative(self):
        value = self.unary()
        while self.peek()[1] in ("*", "/"):
            op = self.take()[1]
            other = self.unary()
            if op == "*":
                value *= other
            elif other == 0:
                raise DeckError(f"division by zero in the expression {self.text!r}")
            else:
                value /= other
        return value

    def unary(self):
        op = self.peek()[1]
        if op in ("-", "+", "!"):
            self.take()
            value = self.unary()
            return -value if op == "-" else (value if op == "+" else float(not value))
        return self.power()

    def power(self):
        base = self.atom()
        if self.peek()[1] in ("^", "**"):
            self.take()
            return base ** self.unary()
        return base

    def atom(self):
        kind, value = self.take()
        if kind == "number":
            return number(value)
        if kind == "name":
            name = value.lower()
            if self.peek()[1] == "(":
                if name not in FUNCTIONS:
                    raise DeckError(f"unknown function {value} in the expression {self.text!r}")
                self.take("(")
                arguments = [self.ternary()]
                while self.peek()[1] == ",":
                    self.take(",")
                    arguments.append(self.ternary())
                self.take(")")
                return float(FUNCTIONS[name](*arguments))
            return float(self.lookup(name))
        if value == "(":
            inner = self.ternary()
            self.take(")")
            return inner
        raise DeckError(f"cannot read the expression {self.text!r}")


def evaluate(text, lookup):
    """Value of a SPICE expression; names are resolved by lookup(name)."""
    return Parser(text, lookup).parse()


class Scope:
    """Parameters of one level: its own definitions, values passed in, then its parent."""

    def __init__(self, raw, parent=None, passed=None, where=""):
        self.raw = raw
        self.parent = parent
        self.passed = passed
        self.where = where
        self.cache = {}
        self.busy = set()

    def value(self, name):
        name = name.lower()
        if name in self.cache:
            return self.cache[name]
        if self.passed is not None and name in self.passed.raw:
            return self.passed.value(name)
        if name in self.raw and name not in self.busy:
            self.busy.add(name)
            try:
                text = self.raw[name]
                if isinstance(text, Conflict):
                    raise DeckError(f"parameter {name} is defined differently in {text.places}")
                result = evaluate(text, self.value)
            finally:
                self.busy.discard(name)
            self.cache[name] = result
            return result
        if self.parent is not None:
            return self.parent.value(name)
        raise DeckError(f"parameter {name} is not defined{' in ' + self.where if self.where else ''}")

    def has(self, name):
        name = name.lower()
        scope = self
        while scope is not None:
            if name in scope.raw or (scope.passed is not None and name in scope.passed.raw):
                return True
            scope = scope.parent
        return False


class Conflict:
    def __init__(self, places):
        self.places = places


# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------
def split_words(text):
    """Words of a line; quotes, braces and parentheses are kept whole, and a = b becomes a=b."""
    words, current, depth, quote = [], "", 0, None
    for char in text:
        if quote:
            current += char
            if char == quote:
                quote = None
            continue
        if char in "'\"":
            quote = char
            current += char
            continue
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        if char.isspace() and depth <= 0:
            if current:
                words.append(current)
                current = ""
            continue
        current += char
    if quote or depth > 0:
        raise DeckError(f"unbalanced quote or bracket in: {text}")
    if current:
        words.append(current)

    merged = []
    index = 0
    while index < len(words):
        word = words[index]
        if word == "=" and merged and index + 1 < len(words):
            merged[-1] += "=" + words[index + 1]
            index += 2
            continue
        if word.endswith("=") and "=" not in word[:-1] and index + 1 < len(words):
            merged.append(word + words[index + 1])
            index += 2
            continue
        if word.startswith("=") and merged and word != "=":
            merged[-1] += word
            index += 1
            continue
        merged.append(word)
        index += 1
    return merged


def assignment(word):
    """(name, value) of a word name=value at the top level, else None."""
    depth, quote = 0, None
    for index, char in enumerate(word):
        if quote:
            if char == quote:
                quote = None
            continue
        if char in "'\"":
            quote = char
        elif char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        elif char == "=" and depth == 0:
            if index + 1 < len(word) and word[index + 1] == "=":
                return None
            if index > 0 and word[index - 1] in "<>!":
                return None
            name = word[:index]
            if not re.match(r"^[A-Za-z_][\w.]*$", name):
                return None
            return name.lower(), word[index + 1:]
    return None


def assignments(words, where):
    """{name: text} of words name=value; a word without '=' continues the value before it."""
    result = {}
    last = None
    for word in words:
        pair = assignment(word)
        if pair:
            last = pair[0]
            result[last] = pair[1]
        elif last is not None:
            result[last] += " " + word
        else:
            raise DeckError(f"{where}: {word!r} is not name=value")
    return result


def strip_comment(line):
    """The line without an inline comment ($ or ; after a space, or //)."""
    quote = None
    for index, char in enumerate(line):
        if quote:
            if char == quote:
                quote = None
            continue
        if char in "'\"":
            quote = char
        elif char in "$;" and (index == 0 or line[index - 1].isspace()):
            return line[:index]
        elif char == "/" and line[index:index + 2] == "//":
            return line[:index]
    return line


class Statement:
    def __init__(self, text, where):
        self.text = text
        self.where = where


def read_lines(path, section=None, stack=()):
    """Logical lines of a file and its includes, as Statements, without comments or control blocks."""
    path = os.path.abspath(path)
    if path in stack:
        raise DeckError(f"{path} includes itself")
    try:
        with open(path, errors="replace") as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise DeckError(f"{path}: {error.strerror}") from None

    logical = []
    for number_, line in enumerate(raw, 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not logical:
                raise DeckError(f"{path}:{number_}: continuation line with nothing to continue")
            logical[-1][1] += " " + strip_comment(stripped[1:])
            continue
        logical.append([number_, strip_comment(stripped)])

    statements = []
    inside_section = section is None
    found_section = False
    control = False
    for number_, text in logical:
        where = f"{path}:{number_}"
        words = text.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            control = True
            continue
        if keyword == ".endc":
            control = False
            continue
        if control:
            continue
        if keyword == ".lib" and len(words) == 2:
            if section is not None:
                inside_section = words[1].lower() == section.lower()
                found_section |= inside_section
            continue
        if keyword == ".endl":
            if section is not None:
                inside_section = False
            continue
        if not inside_section:
            continue
        if keyword == ".end":
            break
        if keyword in (".include", ".inc"):
            if len(words) < 2:
                raise DeckError(f"{where}: include without a file")
            name = words[1].strip("'\"")
            target = name if os.path.isabs(name) else os.path.join(os.path.dirname(path), name)
            statements.extend(read_lines(target, None, stack + (path,)))
            continue
        if keyword == ".lib" and len(words) >= 3:
            name = words[1].strip("'\"")
            target = name if os.path.isabs(name) else os.path.join(os.path.dirname(path), name)
            statements.extend(read_lines(target, words[2], stack + (path,)))
            continue
        statements.append(Statement(text, where))
    if section is not None and not found_section:
        raise DeckError(f"{path}: no section {section}")
    return statements


class Element:
    def __init__(self, name, words, where):
        self.name = name.lower()
        self.words = words
        self.where = where


class Subcircuit:
    def __init__(self, name, ports, defaults, where):
        self.name = name
        self.ports = ports
        self.params = dict(defaults)
        self.elements = []
        self.where = where

    def signature(self):
        return (tuple(self.ports), tuple(sorted(self.params.items())),
                tuple((element.name, tuple(word.lower() for word in element.words)) for element in self.elements))


class Model:
    def __init__(self, name, kind, params, where):
        self.name = name
        self.kind = kind
        self.params = params
        self.where = where


class Deck:
    """Subcircuits, models, parameters and top-level elements of a deck."""

    def __init__(self, path):
        self.path = path
        self.definitions = {}
        self.models = {}
        self.global_raw = {}
        self.elements = []
        self.scale = 1.0
        self.param_places = {}
        self.wrappers = {}
        self.checked = set()
        stack = []
        for statement in read_lines(path):
            words = split_words(statement.text)
            keyword = words[0].lower()
            where = statement.where
            if keyword == ".subckt":
                if len(words) < 2:
                    raise DeckError(f"{where}: .subckt without a name")
                ports, defaults = [], {}
                rest = [word for word in words[2:] if word.lower() != "params:"]
                for index, word in enumerate(rest):
                    if assignment(word):
                        defaults = assignments(rest[index:], where)
                        break
                    ports.append(word.lower())
                stack.append(Subcircuit(words[1].lower(), ports, defaults, where))
            elif keyword == ".ends":
                if not stack:
                    raise DeckError(f"{where}: .ends without .subckt")
                subcircuit = stack.pop()
                self.definitions.setdefault(subcircuit.name, []).append(subcircuit)
            elif keyword == ".param":
                values = assignments(words[1:], where)
                if stack:
                    stack[-1].params.update(values)
                else:
                    for name, text in values.items():
                        self.define(name, text, where)
            elif keyword == ".model":
                self.read_model(words, where)
            elif keyword in (".option", ".options"):
                for word in words[1:]:
                    pair = assignment(word)
                    if pair and pair[0] == "scale":
                        self.scale = number(pair[1])
            elif keyword.startswith("."):
                continue
            else:
                element = Element(words[0], words, where)
                (stack[-1].elements if stack else self.elements).append(element)
        if stack:
            raise DeckError(f"{stack[-1].where}: .subckt {stack[-1].name} has no .ends")
        self.global_scope = Scope(self.global_raw, where="the deck")

    def define(self, name, text, where):
        if name in self.global_raw:
            old = self.global_raw[name]
            if isinstance(old, Conflict):
                old.places.append(where)
            elif normal(old) != normal(text):
                self.global_raw[name] = Conflict([self.param_places[name], where])
            return
        self.global_raw[name] = text
        self.param_places[name] = where

    def read_model(self, words, where):
        if len(words) < 3:
            raise DeckError(f"{where}: .model without a type")
        kind = words[2].lower()
        rest = words[3:]
        if "(" in kind:
            kind, _, tail = kind.partition("(")
            rest = ["(" + tail] + rest
        text = " ".join(rest).strip()
        if text.startswith("(") and text.endswith(")"):
            text = text[1:-1]
        elif text.startswith("(") or text.endswith(")"):
            raise DeckError(f"{where}: unbalanced parentheses in .model {words[1]}")
        params = assignments(split_words(text), where) if text else {}
        name = words[1].lower()
        self.models.setdefault(name, []).append(Model(name, kind, params, where))

    def subcircuit(self, name):
        versions = self.definitions.get(name.lower())
        if not versions:
            return None
        first = versions[0]
        if name.lower() not in self.checked:
            for other in versions[1:]:
                if other.signature() != first.signature():
                    raise DeckError(f"subcircuit {name} is defined differently at {first.where} and {other.where}")
            self.checked.add(name.lower())
        return first

    def model_cards(self, name):
        """The model of that name, or its bins (name.1, name.2 ...)."""
        name = name.lower()
        if name in self.models:
            return self.models[name]
        prefix = name + "."
        return [model for key, versions in self.models.items() if key.startswith(prefix)
                and key[len(prefix):].isdigit() for model in versions]


# ----------------------------------------------------------------------------
# flattening
# ----------------------------------------------------------------------------
class Device:
    """A MOSFET of the kit: its nets, its parameters' scope and its model."""

    def __init__(self, path, kind, model, nets, scope, multiplier, where):
        self.path = path
        self.kind = kind
        self.model = model
        self.nets = nets
        self.scope = scope
        self.multiplier = multiplier
        self.where = where


class Flat:
    def __init__(self):
        self.devices = []
        self.capacitors = []
        self.resistors = []
        self.sources = []
        self.unsupported = []
        self.nets = set()
        self.instances = {}


MOS_TYPES = ("nmos", "pmos")


def device_wrapper(deck, subcircuit):
    """(M element, model kind) where the subcircuit is one kit MOSFET, else None."""
    if subcircuit.name not in deck.wrappers:
        deck.wrappers[subcircuit.name] = find_wrapper(deck, subcircuit)
    return deck.wrappers[subcircuit.name]


def find_wrapper(deck, subcircuit):
    if len(subcircuit.elements) != 1:
        return None
    element = subcircuit.elements[0]
    if element.name[0] != "m" or len(element.words) < 6:
        return None
    cards = deck.model_cards(element.words[5])
    kinds = {card.kind for card in cards}
    if len(kinds) == 1 and kinds <= set(MOS_TYPES):
        return element, kinds.pop()
    return None


def flatten(deck):
    flat = Flat()
    walk(deck, deck.elements, "", {}, deck.global_scope, 1.0, flat)
    return flat


def net_name(prefix, node, ports):
    node = node.lower()
    if node in ports:
        return ports[node]
    if node in ("0", "gnd"):
        return "0"
    return prefix + node


def walk(deck, elements, prefix, ports, scope, multiplier, flat):
    for element in elements:
        kind = element.name[0]
        words = element.words
        path = prefix + element.name
        if kind == "x":
            instance(deck, element, prefix, ports, scope, multiplier, flat)
        elif kind == "c":
            if len(words) < 4:
                raise DeckError(f"{element.where}: capacitor without a value")
            a, b = (net_name(prefix, node, ports) for node in words[1:3])
            value_words = [word for word in words[3:] if not assignment(word)]
            named = assignments([word for word in words[3:] if assignment(word)], element.where)
            text = value_words[0] if value_words else named.get("c")
            if text is None:
                raise DeckError(f"{element.where}: capacitor without a value")
            value = evaluate(text, scope.value) * multiplier
            if "m" in named:
                value *= evaluate(named["m"], scope.value)
            flat.capacitors.append((path, a, b, value))
            flat.nets.update((a, b))
        elif kind == "r":
            a, b = (net_name(prefix, node, ports) for node in words[1:3])
            flat.resistors.append((path, a, b))
            flat.nets.update((a, b))
        elif kind in "vi":
            a, b = (net_name(prefix, node, ports) for node in words[1:3])
            flat.sources.append((path, prefix, element.name, a, b))
            flat.nets.update((a, b))
        else:
            flat.unsupported.append((path, element.where))


def instance(deck, element, prefix, ports, scope, multiplier, flat):
    words = element.words
    names = []
    for word in words[1:]:
        if assignment(word):
            break
        names.append(word)
    if len(names) < 2:
        raise DeckError(f"{element.where}: instance without nodes or subcircuit")
    nodes, cell_name = names[:-1], names[-1].lower()
    passed_raw = assignments(words[1 + len(names):], element.where)
    subcircuit = deck.subcircuit(cell_name)
    if subcircuit is None:
        raise DeckError(f"{element.where}: subcircuit {cell_name} is not defined")
    if len(nodes) != len(subcircuit.ports):
        raise DeckError(f"{element.where}: {len(nodes)} nodes for the {len(subcircuit.ports)} ports of {cell_name}")

    path = prefix + element.name
    passed = Scope(passed_raw, parent=scope, where=element.where)
    inner = Scope(subcircuit.params, parent=deck.global_scope, passed=passed, where=f"{cell_name} ({path})")
    count = multiplier
    if "m" in passed_raw:
        count *= passed.value("m")
    mapping = {port: net_name(prefix, node, ports) for port, node in zip(subcircuit.ports, nodes)}

    wrapper = device_wrapper(deck, subcircuit)
    if wrapper:
        mos, kind = wrapper
        local = [node.lower() for node in mos.words[1:5]]
        if any(node not in mapping for node in local):
            raise DeckError(f"{mos.where}: a terminal of {cell_name} is not one of its ports")
        nets = dict(zip(("d", "g", "s", "b"), (mapping[node] for node in local)))
        flat.devices.append(Device(path, kind, mos.words[5].lower(), nets, inner, count, element.where))
        flat.nets.update(nets.values())
        return
    flat.instances[path] = (cell_name, [mapping[port] for port in subcircuit.ports])
    walk(deck, subcircuit.elements, path + ".", mapping, inner, count, flat)


def defined(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {line.split()[1].lower() for line in text.splitlines()
            if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"}


def without_subcircuits(text, names):
    """The lines of a netlist with the subcircuits of the given names cut out."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        elif skipping and head.startswith(".ends"):
            skipping = False
            continue
        if not skipping:
            kept.append(line)
    return kept
