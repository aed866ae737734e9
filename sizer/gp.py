"""Geometric program in log space"""

import numpy as np
from scipy.optimize import minimize


class Infeasible(Exception):
    pass


class Posynomial:
    """Sum of monomials, each a coefficient and a map of variable exponents."""

    def __init__(self, terms):
        self.terms = [(float(c), dict(e)) for c, e in terms if c != 0]
        for c, _ in self.terms:
            if c < 0:
                raise ValueError("posynomial coefficients must be positive")

    @classmethod
    def var(cls, name):
        return cls([(1.0, {name: 1.0})])

    @classmethod
    def const(cls, value):
        return cls([(value, {})])

    def is_monomial(self):
        return len(self.terms) == 1

    def __add__(self, other):
        other = other if isinstance(other, Posynomial) else Posynomial.const(other)
        return Posynomial(self.terms + other.terms)

    __radd__ = __add__

    def __mul__(self, other):
        other = other if isinstance(other, Posynomial) else Posynomial.const(other)
        terms = []
        for c1, e1 in self.terms:
            for c2, e2 in other.terms:
                exps = dict(e1)
                for name, power in e2.items():
                    exps[name] = exps.get(name, 0.0) + power
                terms.append((c1 * c2, exps))
        return Posynomial(terms)

    __rmul__ = __mul__

    def __pow__(self, power):
        if not self.is_monomial():
            raise ValueError("only a monomial can be raised to a power")
        c, e = self.terms[0]
        return Posynomial([(c ** power, {k: v * power for k, v in e.items()})])

    def __truediv__(self, other):
        other = other if isinstance(other, Posynomial) else Posynomial.const(other)
        if not other.is_monomial():
            raise ValueError("division by a posynomial is not a posynomial")
        return self * other ** -1.0

    def __rtruediv__(self, other):
        return Posynomial.const(other) / self

    def value(self, point):
        return sum(c * np.prod([point[k] ** p for k, p in e.items()]) for c, e in self.terms)


class LogForm:
    """Posynomial as log-sum-exp of affine functions of the log variables."""

    def __init__(self, posy, names):
        self.logc = np.array([np.log(c) for c, _ in posy.terms])
        self.a = np.array([[e.get(n, 0.0) for n in names] for _, e in posy.terms])
        unknown = set().union(*(e.keys() for _, e in posy.terms)) - set(names)
        if unknown:
            raise ValueError(f"unknown variables {sorted(unknown)}")

    def __call__(self, x):
        z = self.logc + self.a @ x
        top = z.max()
        return top + np.log(np.exp(z - top).sum())

    def grad(self, x):
        z = self.logc + self.a @ x
        w = np.exp(z - z.max())
        return (w / w.sum()) @ self.a


def solve(objective, inequalities, equalities=(), bounds=None, start=None, tolerance=1e-4):
    """Minimise a posynomial subject to posynomial <= 1 and monomial == 1.

    Returns a dict of variable values. Raises Infeasible when no point meets
    the constraints within the tolerance.
    """
    names = set()
    for p in [objective, *inequalities, *equalities]:
        for _, e in p.terms:
            names.update(e)
    names = sorted(names | set(bounds or {}))

    # Log-space forms
    f0 = LogForm(objective, names)
    ineq = [LogForm(p, names) for p in inequalities]
    eq = []
    for p in equalities:
        if not p.is_monomial():
            raise ValueError("equality constraints must be monomials")
        eq.append(LogForm(p, names))

    # Bounds in log space
    box = []
    for n in names:
        lo, hi = (bounds or {}).get(n, (None, None))
        box.append((None if lo is None else np.log(lo), None if hi is None else np.log(hi)))

    x0 = np.zeros(len(names))
    for i, n in enumerate(names):
        if start and n in start:
            x0[i] = np.log(start[n])
        else:
            lo, hi = box[i]
            if lo is not None and hi is not None:
                x0[i] = 0.5 * (lo + hi)
            elif lo is not None:
                x0[i] = lo
            elif hi is not None:
                x0[i] = hi

    constraints = [{"type": "ineq", "fun": (lambda x, g=g: -g(x)), "jac": (lambda x, g=g: -g.grad(x))} for g in ineq]
    constraints += [{"type": "eq", "fun": h, "jac": h.grad} for h in eq]

    # Solve in log space
    result = minimize(f0, x0, jac=f0.grad, method="SLSQP", bounds=box,
                      constraints=constraints, options={"maxiter": 500, "ftol": 1e-10})

    x = result.x
    worst = max([g(x) for g in ineq] + [abs(h(x)) for h in eq] + [-np.inf])
    if worst > tolerance or not np.all(np.isfinite(x)):
        raise Infeasible(f"no feasible point: worst constraint log-violation {worst:.3g} ({result.message})")
    return {n: float(np.exp(v)) for n, v in zip(names, x)}
