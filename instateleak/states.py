# ------------------------------------------------------------------
# states.py: static states, when strings and Boolean functions
# ------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass


@dataclass(frozen=True)
class State:
    values: tuple  # (pin, 0 or 1) in pin order

    @property
    def levels(self):
        return dict(self.values)

    @property
    def when(self):
        return "&".join(pin if bit else f"!{pin}" for pin, bit in self.values)

    @property
    def label(self):
        return "".join(str(bit) for _, bit in self.values)


def combinational(pins):
    """Every assignment of the inputs, the first pin most significant."""
    return [State(tuple(zip(pins, bits))) for bits in itertools.product((0, 1), repeat=len(pins))]


@dataclass(frozen=True)
class Flop:
    """A flip-flop's ff group and the nodes that hold its bit."""
    clock: str
    stored: str                   # output pin that names the stored bit in when strings (Q)
    next_state: str
    clear: str = ""
    preset: str = ""
    storage: tuple = ()           # (node, polarity, condition): polarity 1 where the node follows the stored bit,
                                  # and the node holds it where the condition ("" for always) is true

    def holding(self, levels):
        """(node, polarity) of the storage nodes that hold the bit at the input levels."""
        return tuple((node, polarity) for node, polarity, condition in self.storage
                     if not condition or evaluate(parse(condition), levels))

    def states(self, pins):
        return sequential(pins, self.stored, self.clear or None, self.preset or None)

    def forced(self, levels):
        """The stored value that clear or preset forces at the input levels, or None."""
        for text, value in ((self.clear, 0), (self.preset, 1)):
            if text and evaluate(parse(text), levels):
                return value
        return None

    def loading(self, pins, levels, bit):
        """Input levels, nearest to the given ones, at which a clock edge stores the bit: the clock low and
        clear and preset inactive."""
        data = [pin for pin in pins if pin != self.clock]
        best = None
        for values in itertools.product((0, 1), repeat=len(data)):
            trial = dict(zip(data, values), **{self.clock: 0})
            if self.forced(trial) is not None or evaluate(parse(self.next_state), trial) != bit:
                continue
            changes = sum(trial[pin] != levels[pin] for pin in data)
            if best is None or changes < best[0]:
                best = (changes, trial)
        if best is None:
            raise ExpressionError(f"no input levels store {bit} through {self.next_state!r}")
        return best[1]


def sequential(pins, stored, clear=None, preset=None):
    """Every assignment of the inputs with each value of the stored bit (named by its output pin, Q) that can
    be held in it: where clear or preset is active it forces the stored value, so the other one is left out.
    A state in which both are active is refused, because the ff group would need clear_preset_var."""
    forcing = [(parse(text), value) for text, value in ((clear, 0), (preset, 1)) if text]
    for tree, _ in forcing:
        stray = pins_of(tree) - set(pins)
        if stray:
            raise ExpressionError(f"{', '.join(sorted(stray))} of a clear or preset is not among {', '.join(pins)}")
    found = []
    for inputs in combinational(pins):
        forced = {value for tree, value in forcing if evaluate(tree, inputs.levels)}
        if len(forced) > 1:
            raise ExpressionError(f"clear and preset are both active in {inputs.when}")
        for bit in sorted(forced) or (0, 1):
            found.append(State(inputs.values + ((stored, bit),)))
    return found


# ------------------------------------------------------------------
# Liberty Boolean expressions
# ------------------------------------------------------------------

class ExpressionError(ValueError):
    pass


TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]]*)|(?P<const>[01])|(?P<op>[!'&*|+^()]))")


def tokens(text):
    position, found = 0, []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise ExpressionError(f"cannot read {text!r} at {text[position:]!r}")
        position = match.end()
        kind = match.lastgroup
        found.append((kind, match.group(kind)))
    return found


class Parser:
    """Liberty's syntax: ! and postfix ' for not, & * or a space for and, | + for or, ^ for xor."""

    def __init__(self, text):
        self.items = tokens(text)
        self.position = 0
        self.text = text

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else (None, None)

    def take(self):
        item = self.peek()
        self.position += 1
        return item

    def parse(self):
        if not self.items:
            raise ExpressionError("empty expression")
        tree = self.disjunction()
        if self.position != len(self.items):
            raise ExpressionError(f"cannot read {self.text!r}: left over at token {self.peek()[1]!r}")
        return tree

    def disjunction(self):
        tree = self.exclusive()
        while self.peek()[1] in ("|", "+"):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.conjunction()
        while self.peek()[1] == "^":
            self.take()
            tree = ("xor", tree, self.conjunction())
        return tree

    def conjunction(self):
        tree = self.unary()
        while True:
            kind, text = self.peek()
            if text in ("&", "*"):
                self.take()
            elif not (kind in ("name", "const") or text in ("!", "(")):
                return tree
            tree = ("and", tree, self.unary())

    def unary(self):
        kind, text = self.take()
        if text == "!":
            tree = ("not", self.unary())
        elif text == "(":
            tree = self.disjunction()
            if self.take()[1] != ")":
                raise ExpressionError(f"unbalanced parenthesis in {self.text!r}")
        elif kind == "name":
            tree = ("pin", text)
        elif kind == "const":
            tree = ("const", int(text))
        else:
            raise ExpressionError(f"cannot read {self.text!r} at {text!r}")
        while self.peek()[1] == "'":
            self.take()
            tree = ("not", tree)
        return tree


def parse(text):
    return Parser(text).parse()


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise ExpressionError(f"pin {tree[1]} has no value")
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(part) for part in tree[1:]))


def truth(text, pins):
    """The expression's value in every state of the pins, in combinational order."""
    tree = parse(text)
    stray = pins_of(tree) - set(pins)
    if stray:
        raise ExpressionError(f"{text!r} names {', '.join(sorted(stray))}, which are not among {', '.join(pins)}")
    return tuple(evaluate(tree, state.levels) for state in combinational(pins))


def states_of(text, pins):
    """The states in which a when string holds."""
    return [state for state, bit in zip(combinational(pins), truth(text, pins)) if bit]


# ------------------------------------------------------------------
# sum of products from a truth table
# ------------------------------------------------------------------

def term_order(term):
    return tuple(2 if bit is None else bit for bit in term)


def prime_implicants(minterms, width):
    terms = {tuple((m >> (width - 1 - k)) & 1 for k in range(width)) for m in minterms}
    primes = set()
    while terms:
        merged, used = set(), set()
        for one, two in itertools.combinations(sorted(terms, key=term_order), 2):
            differ = [k for k in range(width) if one[k] != two[k]]
            if len(differ) == 1 and None not in (one[differ[0]], two[differ[0]]):
                combined = list(one)
                combined[differ[0]] = None
                merged.add(tuple(combined))
                used |= {one, two}
        primes |= terms - used
        terms = merged
    return primes


def covers(term, minterm, width):
    return all(bit is None or bit == (minterm >> (width - 1 - k)) & 1 for k, bit in enumerate(term))


def minimal_cover(minterms, width, free=()):
    """Fewest prime implicants, then fewest literals, by exhaustive search (cells have few inputs). free: states
    whose value does not matter (a three-state output floating)."""
    primes = sorted(prime_implicants(list(minterms) + list(free), width),
                    key=lambda term: (sum(bit is not None for bit in term), term_order(term)))
    if not minterms:
        return []
    for size in range(1, len(primes) + 1):
        best = None
        for chosen in itertools.combinations(primes, size):
            if all(any(covers(term, m, width) for term in chosen) for m in minterms):
                literals = sum(bit is not None for term in chosen for bit in term)
                if best is None or literals < best[0]:
                    best = (literals, chosen)
        if best:
            return list(best[1])
    raise AssertionError("prime implicants do not cover the function")


def product_text(term, pins):
    literals = [pin if bit else f"!{pin}" for pin, bit in zip(pins, term) if bit is not None]
    return "&".join(literals) if literals else "1"


def sum_text(terms, pins):
    if not terms:
        return "0"
    parts = [product_text(term, pins) for term in terms]
    if len(parts) == 1:
        return parts[0]
    return "|".join(f"({part})" if "&" in part else part for part in parts)


def function_text(bits, pins):
    """The shorter of the sum of products and the complement of the sum of products of the complement."""
    width = len(pins)
    ones = [index for index, bit in enumerate(bits) if bit == 1]
    zeros = [index for index, bit in enumerate(bits) if bit == 0]
    free = [index for index, bit in enumerate(bits) if bit is None]
    if not zeros:
        return "1"
    if not ones:
        return "0"
    direct = sum_text(minimal_cover(ones, width, free), pins)
    inverse_terms = minimal_cover(zeros, width, free)
    inverse = sum_text(inverse_terms, pins)
    if len(inverse_terms) == 1 and "&" not in inverse:
        inverse = f"!{inverse}" if not inverse.startswith("!") else inverse[1:]
    else:
        inverse = f"!({inverse})"
    count = lambda text: len(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", text))
    return inverse if count(inverse) <= count(direct) else direct


def unateness(bits, pins, pin):
    """positive_unate, negative_unate or non_unate of the function in one pin."""
    width, index = len(pins), pins.index(pin)
    rises = falls = False
    for state in range(2 ** width):
        if (state >> (width - 1 - index)) & 1:
            continue
        low, high = bits[state], bits[state | (1 << (width - 1 - index))]
        if low is None or high is None:
            continue
        rises |= high > low
        falls |= high < low
    if rises and falls:
        return "non_unate"
    return "negative_unate" if falls else "positive_unate"
