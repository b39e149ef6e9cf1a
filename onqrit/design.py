# ----------------------------------------------------------------------------
# design.py  Two-level fractional factorial of the sensitivity stage
# ----------------------------------------------------------------------------
from itertools import combinations

import numpy

from onqrit.errors import OnqritError

# Factor letters, with I left free for the identity
LETTERS   = "ABCDEFGHJK"
BASIC     = LETTERS[:5]
GENERATED = LETTERS[5:]
RUNS      = 2 ** len(BASIC)

# Generators of the 2^(10-5) resolution IV design (Montgomery)
#   factor  word       defining word  length
GENERATORS = {
    "F":    "ABCD",    # I = ABCDF    5
    "G":    "ABCE",    # I = ABCEG    5
    "H":    "ABDE",    # I = ABDEH    5
    "J":    "ACDE",    # I = ACDEJ    5
    "K":    "BCDE",    # I = BCDEK    5
}


# ----------------------------------------------------------------------------
# Generator table
# ----------------------------------------------------------------------------
def _checked(generators):
    """The generator table as a dict in the order of GENERATED, every entry checked."""
    try:
        table = dict(generators)
    except (TypeError, ValueError):
        raise OnqritError(f"generator table {generators!r}: not a table of factor and word") from None
    for factor, word in table.items():
        if factor not in LETTERS:
            raise OnqritError(f"generator table: unknown letter {factor!r} as a generated factor")
        if factor in BASIC:
            raise OnqritError(f"generator table: {factor} is a basic factor and cannot be generated")
        if not isinstance(word, str):
            raise OnqritError(f"generator {factor}: word {word!r} is not a string of letters")
        if not word:
            raise OnqritError(f"generator {factor}: empty word")
        for letter in word:
            if letter not in LETTERS:
                raise OnqritError(f"generator {factor} = {word}: unknown letter {letter!r}")
            if letter not in BASIC:
                raise OnqritError(f"generator {factor} = {word}: {letter} is not a basic factor")
        repeated = sorted({letter for letter in word if word.count(letter) > 1})
        if repeated:
            raise OnqritError(f"generator {factor} = {word}: repeated letter {''.join(repeated)}")
    missing = [factor for factor in GENERATED if factor not in table]
    if missing:
        raise OnqritError(f"generator table: no word for generated factor {', '.join(missing)}")
    return {factor: table[factor] for factor in GENERATED}


def matrix(generators=GENERATORS):
    """The 32 runs at levels -1 and +1, basic factors in standard order, columns as in LETTERS."""
    table = _checked(generators)
    runs = numpy.arange(RUNS)
    columns = {letter: numpy.where((runs >> bit) & 1, 1.0, -1.0) for bit, letter in enumerate(BASIC)}
    for factor, word in table.items():
        columns[factor] = numpy.prod([columns[letter] for letter in word], axis=0)
    return numpy.column_stack([columns[letter] for letter in LETTERS])


def defining_relation(generators=GENERATORS):
    """The 31 words of the defining relation, letters sorted, shortest first."""
    table = _checked(generators)
    defining = [frozenset(word) | {factor} for factor, word in table.items()]
    words = []
    for count in range(1, len(defining) + 1):
        for chosen in combinations(defining, count):
            product = frozenset()
            for word in chosen:
                product = product ^ word
            words.append("".join(sorted(product)))
    return sorted(words, key=lambda word: (len(word), word))


def resolution(generators=GENERATORS):
    """Length of the shortest word of the defining relation."""
    return min(len(word) for word in defining_relation(generators))


# ----------------------------------------------------------------------------
# Checks of a design matrix
# ----------------------------------------------------------------------------
def _levels(design):
    """The design as a float array of runs by factors, every entry -1 or +1."""
    try:
        design = numpy.asarray(design, dtype=float)
    except (TypeError, ValueError):
        raise OnqritError("design: not a numeric matrix") from None
    if design.ndim != 2 or design.shape[0] < 2 or design.shape[1] < 1:
        raise OnqritError(f"design: shape {design.shape}, not runs by factors")
    if not numpy.all(numpy.abs(design) == 1):
        raise OnqritError("design: entries other than -1 and +1")
    return design


def aliases(design):
    """Main effects equal to plus or minus another main effect or a two-factor interaction.

    Each entry is (main, (other,)) or (main, (i, j)) with i < j, found on the columns.
    """
    design = _levels(design)
    factors = design.shape[1]
    found = []
    for main in range(factors):
        column = design[:, main]
        others = [other for other in range(factors) if other != main]
        for other in others:
            if abs(column @ design[:, other]) == design.shape[0]:
                found.append((main, (other,)))
        for i, j in combinations(others, 2):
            if abs(column @ (design[:, i] * design[:, j])) == design.shape[0]:
                found.append((main, (i, j)))
    return found


def check(design):
    """Raise unless no main effect is aliased and every column is balanced and orthogonal."""
    design = _levels(design)
    factors = design.shape[1]

    def name(index):
        return LETTERS[index] if factors == len(LETTERS) else str(index)

    found = aliases(design)
    if found:
        main, partners = found[0]
        if len(partners) == 1:
            raise OnqritError(f"design: main effect {name(main)} is aliased with main effect {name(partners[0])}")
        raise OnqritError(f"design: main effect {name(main)} is aliased with the interaction "
                          f"{name(partners[0])} x {name(partners[1])}")

    sums = design.sum(axis=0)
    for index in range(factors):
        if sums[index] != 0:
            raise OnqritError(f"design: column {name(index)} is not balanced (sum {sums[index]:g})")

    products = design.T @ design
    for i, j in combinations(range(factors), 2):
        if products[i, j] != 0:
            raise OnqritError(f"design: columns {name(i)} and {name(j)} are not orthogonal "
                              f"(product {products[i, j]:g})")
