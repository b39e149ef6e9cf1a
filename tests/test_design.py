# ----------------------------------------------------------------------------
# test_design.py  Fractional factorial of the sensitivity stage
# ----------------------------------------------------------------------------
from collections import Counter
from itertools import product

import numpy
import pytest

from onqrit import design
from onqrit.errors import OnqritError

A, B, F, G, J, K = 0, 1, 5, 6, 8, 9


def raises(match, call, *args):
    with pytest.raises(OnqritError, match=match):
        call(*args)


def replaced(**words):
    return {**design.GENERATORS, **words}


# ----------------------------------------------------------------------------
# Design matrix
# ----------------------------------------------------------------------------
def test_matrix_shape_and_levels():
    matrix = design.matrix()
    assert design.LETTERS == "ABCDEFGHJK"
    assert matrix.shape == (32, 10)
    assert set(numpy.unique(matrix)) == {-1.0, 1.0}
    assert len({tuple(row) for row in matrix}) == 32


def test_columns_balanced_and_orthogonal():
    matrix = design.matrix()
    assert not matrix.sum(axis=0).any()
    assert numpy.array_equal(matrix.T @ matrix, 32 * numpy.eye(10))


def test_standard_order_and_generated_columns():
    matrix = design.matrix()
    assert list(matrix[:4, A]) == [-1, 1, -1, 1]
    assert list(matrix[:4, B]) == [-1, -1, 1, 1]
    assert list(matrix[:, 4]) == [-1] * 16 + [1] * 16
    assert numpy.array_equal(matrix[:, F], matrix[:, :4].prod(axis=1))
    assert numpy.array_equal(matrix[:, K], matrix[:, 1:5].prod(axis=1))


# ----------------------------------------------------------------------------
# Defining relation and resolution
# ----------------------------------------------------------------------------
def test_defining_relation_and_resolution():
    # Two generator words share three basic letters, so each product of two
    # has length 4; products of three give 5, of four 8, of all five FGHJK
    words = design.defining_relation()
    assert len(words) == 31 and len(set(words)) == 31
    assert Counter(map(len, words)) == {4: 10, 5: 16, 8: 5}
    assert [word for word in words if len(word) == 4] == [
        "ABJK", "ACHK", "ADGK", "AEFK", "BCHJ", "BDGJ", "BEFJ", "CDGH", "CEFH", "DEFG"]
    assert "DEFG" in words and "FGHJK" in words
    assert design.resolution() == 4


def test_no_main_effect_aliased():
    assert design.aliases(design.matrix()) == []
    assert design.check(design.matrix()) is None


# ----------------------------------------------------------------------------
# Wrong generators
# ----------------------------------------------------------------------------
def test_short_generator_is_caught():
    # F = AB gives the word ABF, and with ABJK also FJK
    generators = replaced(F="AB")
    assert design.resolution(generators) == 3
    assert design.defining_relation(generators)[:2] == ["ABF", "FJK"]
    found = design.aliases(design.matrix(generators))
    assert {(F, (A, B)), (A, (B, F)), (B, (A, F))} <= set(found)
    assert found == [(A, (B, F)), (B, (A, F)), (F, (A, B)), (F, (J, K)), (J, (F, K)), (K, (F, J))]
    raises(r"main effect A is aliased with the interaction B x F", design.check, design.matrix(generators))


def test_repeated_generator_aliases_main_effects():
    generators = replaced(G="ABCD")
    assert design.resolution(generators) == 2
    assert design.aliases(design.matrix(generators)) == [(F, (G,)), (G, (F,))]
    raises(r"main effect F is aliased with main effect G", design.check, design.matrix(generators))


@pytest.mark.parametrize("generators, match", [
    (replaced(F="ABCZ"),                            r"F = ABCZ: unknown letter 'Z'"),
    ({**replaced(), "L": "ABCD"},                   r"unknown letter 'L'"),
    ({"A": "BCDE", **replaced()},                   r"A is a basic factor"),
    (replaced(G="ABF"),                             r"G = ABF: F is not a basic factor"),
    (replaced(H="ABBD"),                            r"H = ABBD: repeated letter B"),
    (replaced(J=""),                                r"J: empty word"),
    ({key: word for key, word in design.GENERATORS.items() if key != "K"},
                                                    r"no word for generated factor K"),
])
def test_bad_generator_tables(generators, match):
    raises(match, design.matrix, generators)
    raises(match, design.defining_relation, generators)


# ----------------------------------------------------------------------------
# Matrices from another source
# ----------------------------------------------------------------------------
def test_full_factorial_with_product_column():
    full = numpy.array(list(product([-1.0, 1.0], repeat=3)))
    matrix = numpy.column_stack([full, full[:, 0] * full[:, 1]])
    found = design.aliases(matrix)
    assert (3, (0, 1)) in found
    assert all(2 not in (main, *partners) for main, partners in found)
    raises(r"main effect 0 is aliased with the interaction 1 x 3", design.check, matrix)


def test_balance_orthogonality_and_levels():
    full = numpy.array(list(product([-1.0, 1.0], repeat=3)))
    assert design.check(full) is None
    raises(r"column 3 is not balanced \(sum 6\)", design.check, numpy.column_stack([full, [1] * 7 + [-1]]))

    # Balanced, neither equal nor opposite, yet not orthogonal
    skewed = numpy.array([[1, 1, 1, 1, -1, -1, -1, -1], [1, 1, 1, -1, -1, -1, -1, 1]], dtype=float).T
    assert design.aliases(skewed) == []
    raises(r"columns 0 and 1 are not orthogonal \(product 4\)", design.check, skewed)
    raises(r"entries other than -1 and \+1", design.aliases, numpy.zeros((4, 2)))
