import re
from dataclasses import dataclass


class ExpressionError(ValueError):
    pass


# SYNTAX TREE

@dataclass(frozen=True)
class Input:
    name: str


@dataclass(frozen=True)
class Not:
    child: object


@dataclass(frozen=True)
class And:
    children: tuple


@dataclass(frozen=True)
class Or:
    children: tuple


# TRANSISTOR NETWORKS

@dataclass(frozen=True)
class Series:
    children: tuple


@dataclass(frozen=True)
class Parallel:
    children: tuple


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


def tokens(text):
    result = []
    for match in TOKEN.finditer(text):
        name, symbol = match.groups()
        if name:
            result.append(name)
        elif symbol:
            if symbol not in "!&|()":
                raise ExpressionError(f"unexpected '{symbol}' in {text!r}")
            result.append(symbol)
    return result


def parse(text):
    """Syntax tree of an expression in names, !, &, | and parentheses."""
    if not isinstance(text, str) or not text.strip():
        raise ExpressionError("empty expression")
    items = tokens(text)
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take(expected=None):
        nonlocal position
        item = peek()
        if item is None:
            raise ExpressionError(f"{text!r} ends early")
        if expected and item != expected:
            raise ExpressionError(f"expected '{expected}' before '{item}' in {text!r}")
        position += 1
        return item

    def either():
        terms = [both()]
        while peek() == "|":
            take()
            terms.append(both())
        return terms[0] if len(terms) == 1 else Or(flatten(Or, terms))

    def both():
        factors = [factor()]
        while peek() == "&":
            take()
            factors.append(factor())
        return factors[0] if len(factors) == 1 else And(flatten(And, factors))

    def factor():
        item = take()
        if item == "!":
            return Not(factor())
        if item == "(":
            inner = either()
            take(")")
            return inner
        if item in "&|)":
            raise ExpressionError(f"unexpected '{item}' in {text!r}")
        return Input(item)

    tree = either()
    if peek() is not None:
        raise ExpressionError(f"unexpected '{peek()}' in {text!r}")
    return tree


def flatten(kind, terms):
    result = []
    for term in terms:
        result.extend(term.children if isinstance(term, kind) else [term])
    return tuple(result)


def evaluate(tree, values):
    if isinstance(tree, str):
        tree = parse(tree)
    if isinstance(tree, Input):
        if tree.name not in values:
            raise ExpressionError(f"no value for {tree.name}")
        return bool(values[tree.name])
    if isinstance(tree, Not):
        return not evaluate(tree.child, values)
    if isinstance(tree, And):
        return all(evaluate(child, values) for child in tree.children)
    return any(evaluate(child, values) for child in tree.children)


def names(tree):
    """Inputs in order of first appearance."""
    if isinstance(tree, str):
        tree = parse(tree)
    if isinstance(tree, Input):
        return [tree.name]
    children = (tree.child,) if isinstance(tree, Not) else tree.children
    found = []
    for child in children:
        found += [name for name in names(child) if name not in found]
    return found


def pull_down(text):
    """NMOS network of a single-stage inverting gate: AND in series, OR in parallel."""
    tree = parse(text)
    if not isinstance(tree, Not):
        raise ExpressionError(f"{text!r} is not inverting, so it is no single complex gate")

    def network(node):
        if isinstance(node, Input):
            return node
        if isinstance(node, Not):
            raise ExpressionError(f"{text!r} is not series-parallel: it inverts inside the gate")
        kind = Series if isinstance(node, And) else Parallel
        return kind(tuple(network(child) for child in node.children))

    return network(tree.child)


def dual(network):
    """The complementary network: series and parallel exchanged."""
    if isinstance(network, Input):
        return network
    kind = Parallel if isinstance(network, Series) else Series
    return kind(tuple(dual(child) for child in network.children))
