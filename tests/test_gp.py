"""Geometric program solver tests"""

import math

import pytest

from gp import Infeasible, Posynomial, solve

x = Posynomial.var("x")
y = Posynomial.var("y")
z = Posynomial.var("z")


def test_known_box_optimum():
    # Maximise the volume x*y*z with wall area 2(xy+xz) <= 200 and floor area xy <= 50:
    # the optimum has x = y = sqrt(50) and z = 50/x, both 7.07, with both limits tight
    print("gp: box with wall and floor limits", flush=True)
    walls = (2 * (x * z + y * z)) / 200.0
    floor = (x * y) / 50.0
    point = solve((x * y * z) ** -1.0, [walls, floor], bounds={"x": (0.1, 100), "y": (0.1, 100), "z": (0.1, 100)})
    side = math.sqrt(50.0)
    assert point["x"] == pytest.approx(side, rel=1e-3)
    assert point["y"] == pytest.approx(side, rel=1e-3)
    assert point["z"] == pytest.approx(100.0 / (2 * side), rel=1e-3)


def test_known_sum_optimum():
    # Minimise x + y with x*y >= 4: the answer is x = y = 2, in either order of coefficients
    print("gp: minimum of x + 4y with xy >= 4", flush=True)
    point = solve(x + 4 * y, [4 * (x * y) ** -1.0], bounds={"x": (1e-3, 1e3), "y": (1e-3, 1e3)})
    assert point["x"] == pytest.approx(4.0, rel=1e-3)
    assert point["y"] == pytest.approx(1.0, rel=1e-3)

    point = solve(4 * x + y, [4 * (x * y) ** -1.0], bounds={"x": (1e-3, 1e3), "y": (1e-3, 1e3)})
    assert point["x"] == pytest.approx(1.0, rel=1e-3)
    assert point["y"] == pytest.approx(4.0, rel=1e-3)


def test_monomial_equality():
    print("gp: equality x*y = 9 with x <= 1", flush=True)
    point = solve(x + y, [x / 1.0], equalities=[(x * y) / 9.0], bounds={"x": (1e-3, 1e3), "y": (1e-3, 1e3)})
    assert point["x"] == pytest.approx(1.0, rel=1e-3)
    assert point["y"] == pytest.approx(9.0, rel=1e-3)


def test_rejects_infeasible():
    print("gp: x >= 2 and x <= 1", flush=True)
    with pytest.raises(Infeasible):
        solve(x, [2 * x ** -1.0, x / 1.0], bounds={"x": (1e-3, 1e3)})


def test_rejects_negative_coefficient():
    print("gp: negative coefficient", flush=True)
    with pytest.raises(ValueError):
        Posynomial([(-1.0, {"x": 1.0})])
