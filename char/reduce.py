"""The worst/least/greatest selections that the characteriser writes into Liberty, and K-lib's tolerance.

Each function here is small on purpose: tests/test_40_lib.py calls them on unequal inputs in both orders.
"""
import math


def largest(values):
    """The largest of a mapping key -> value (e.g. a pin's charge capacitance over the states of the other
    inputs); returns (key, value). Used for rise_capacitance and fall_capacitance."""
    if not values:
        raise ValueError("largest() of nothing")
    key = max(values, key=lambda k: values[k])
    return key, values[key]


def worst_table(tables):
    """A table of an arc without `when` (specification, 5.2): at each point the largest value over the tables of
    the side-input states that sensitise the arc (tables as lists of rows, all of one shape)."""
    if not tables:
        raise ValueError("worst_table() of nothing")
    shape = [len(r) for r in tables[0]]
    if any([len(r) for r in t] != shape for t in tables):
        raise ValueError("worst_table() of tables of different shapes")
    return [[max(t[i][j] for t in tables) for j in range(shape[i])] for i in range(len(shape))]


def worst_over_states(labelled):
    """A table of an arc without `when` (specification, 5.2) from the tables of its sensitising states:
    labelled = [(state label, table), ...]. Returns (table, labels): at each point the largest value over the
    states, and the label of the state that gave it (the first one listed, where two are equal)."""
    if not labelled:
        raise ValueError("worst_over_states() of nothing")
    table = worst_table([t for _, t in labelled])
    labels = [[next(w for w, t in labelled if t[i][j] == v) for j, v in enumerate(row)]
              for i, row in enumerate(table)]
    return table, labels


def internal_energy(supply_energy, c_load, vdd):
    """The internal energy of an output edge (specification, 5.2, as the kit's Liberty counts it): the energy
    drawn from VPWR and VPB over the edge less 1/2 C_load VDD^2, on the rising and on the falling edge alike
    (pJ, with pF and V)."""
    return supply_energy - 0.5 * c_load * vdd * vdd


def pin_capacitance(rise_cap, fall_cap):
    """Liberty `capacitance` of an input pin: the larger of rise_capacitance and fall_capacitance
    (specification, section 6, K-scap)."""
    return max(rise_cap, fall_cap)


def worst_transition(transitions):
    """The slowest output transition of a set (all arcs of one output, both table-end input slews, both
    edges); the max_capacitance search drives this one to the limit."""
    if not transitions:
        raise ValueError("worst_transition() of nothing")
    return max(transitions)


def secant_step(c0, f0, c1, f1, target):
    """One secant step towards f(c) = target from two points (c0, f0), (c1, f1)."""
    if f1 == f0:
        raise ValueError("secant step on a flat pair")
    return c1 + (target - f1) * (c1 - c0) / (f1 - f0)


def round_down(x, digits=4):
    """x rounded towards zero to `digits` significant digits (max_capacitance is kept at or below the load
    where the slowest transition reaches the limit)."""
    if x <= 0:
        raise ValueError("round_down of a non-positive value")
    e = math.floor(math.log10(x)) - (digits - 1)
    return math.floor(x / 10 ** e) * 10 ** e


def mean(values):
    """cell_leakage_power: the mean of the per-state leakage powers (the kit's cell_leakage_power is the
    mean of its leakage_power entries, e.g. sky130_fd_sc_hd__mux2i_1 at tt)."""
    values = list(values)
    if not values:
        raise ValueError("mean() of nothing")
    return sum(values) / len(values)


def allowed_difference(ref, is_time, rel=0.01, abs_time=0.0005):
    """K-lib's limit for one figure (specification, section 6: within 1 % or 0.5 ps, whichever is larger).
    Time figures (ns): max(rel * |ref|, 0.0005 ns). Other figures: rel * |ref|."""
    r = rel * abs(ref)
    return max(r, abs_time) if is_time else r


def within(ref, new, is_time):
    """True when |new - ref| is within allowed_difference(ref)."""
    return abs(new - ref) <= allowed_difference(ref, is_time) * (1 + 1e-12)
