"""Liberty boolean expressions: parse, evaluate, and derive what characterisation needs.

Syntax read (Liberty `function` and `when`): names, constants 0 and 1, `!` (prefix NOT), `'` (postfix NOT),
`&`, `*` or juxtaposition (AND), `|` or `+` (OR), `^` (XOR), parentheses. Precedence: NOT > AND > XOR > OR.
"""
import itertools
import re

_TOK = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]]*)|(?P<const>[01])\b|(?P<op>[!'&*|+^()]))")


def _tokens(text):
    pos, out = 0, []
    text = text.strip()
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            raise ValueError(f"cannot parse expression {text!r} at {text[pos:]!r}")
        pos = m.end()
        for kind in ("name", "const", "op"):
            if m.group(kind) is not None:
                out.append((kind, m.group(kind)))
                break
        if text[pos:].strip() == "":
            break
    return out


class Expr:
    """A parsed expression: a tree of tuples ('var', n) ('const', v) ('not', e) ('and'|'or'|'xor', a, b)."""

    def __init__(self, text):
        self.text = text
        self._t = _tokens(text)
        self._i = 0
        self.tree = self._or()
        if self._i != len(self._t):
            raise ValueError(f"trailing tokens in expression {text!r}")

    def _peek(self):
        return self._t[self._i] if self._i < len(self._t) else (None, None)

    def _take(self):
        tok = self._t[self._i]
        self._i += 1
        return tok

    def _or(self):
        a = self._xor()
        while self._peek()[1] in ("|", "+"):
            self._take()
            a = ("or", a, self._xor())
        return a

    def _xor(self):
        a = self._and()
        while self._peek()[1] == "^":
            self._take()
            a = ("xor", a, self._and())
        return a

    def _and(self):
        a = self._unary()
        while True:
            kind, val = self._peek()
            if val in ("&", "*"):
                self._take()
                a = ("and", a, self._unary())
            elif kind in ("name", "const") or val in ("!", "("):
                a = ("and", a, self._unary())   # juxtaposition
            else:
                return a

    def _unary(self):
        kind, val = self._peek()
        if val == "!":
            self._take()
            e = ("not", self._unary())
        elif val == "(":
            self._take()
            e = self._or()
            if self._peek()[1] != ")":
                raise ValueError(f"missing ) in {self.text!r}")
            self._take()
        elif kind == "name":
            self._take()
            e = ("var", val)
        elif kind == "const":
            self._take()
            e = ("const", int(val))
        else:
            raise ValueError(f"unexpected {val!r} in {self.text!r}")
        while self._peek()[1] == "'":
            self._take()
            e = ("not", e)
        return e

    def names(self):
        out = []

        def walk(e):
            if e[0] == "var":
                if e[1] not in out:
                    out.append(e[1])
            elif e[0] != "const":
                for sub in e[1:]:
                    walk(sub)
        walk(self.tree)
        return out

    def eval(self, env):
        def ev(e):
            op = e[0]
            if op == "var":
                return int(env[e[1]])
            if op == "const":
                return e[1]
            if op == "not":
                return 1 - ev(e[1])
            a, b = ev(e[1]), ev(e[2])
            return {"and": a & b, "or": a | b, "xor": a ^ b}[op]
        return ev(self.tree)


def states(names):
    """All assignments of 0/1 to names, in binary order (first name most significant)."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def when_string(state, order):
    """Liberty `when` for a full assignment, e.g. {'I0':1,'I1':0} -> 'I0&!I1' (names in `order`)."""
    return "&".join(("" if state[n] else "!") + n for n in order if n in state)


def sdf_cond_string(state, order):
    """SDF condition for the same assignment, e.g. "I0 == 1'b1 && I1 == 1'b0"."""
    return " && ".join(f"{n} == 1'b{state[n]}" for n in order if n in state)


def verilog_cond(state, order):
    """Verilog specify condition for the same assignment, e.g. '(I0 & !I1)'."""
    return "(" + " & ".join(("" if state[n] else "!") + n for n in order if n in state) + ")"


def arc_analysis(expr, inputs, pin, hiz=None):
    """For output expression `expr` and input `pin`: the states of the other inputs that sensitise the arc,
    split by sense. Returns dict(positive=[states], negative=[states], blocked=[states]).

    A state is positive when the output follows the pin, negative when it follows the inverse, blocked when the
    output does not change as the pin toggles. For a tri-state output (`hiz`, the expression of its high-Z
    condition), a state in which the output is high-Z at either value of the pin is blocked: that edge is a
    three_state arc (tristate_analysis), not a combinational one."""
    others = [n for n in inputs if n != pin]
    res = {"positive": [], "negative": [], "blocked": []}
    for st in states(others):
        if hiz is not None and (hiz.eval({**st, pin: 0}) or hiz.eval({**st, pin: 1})):
            res["blocked"].append(st)
            continue
        lo = expr.eval({**st, pin: 0})
        hi = expr.eval({**st, pin: 1})
        if lo == hi:
            res["blocked"].append(st)
        elif hi == 1:
            res["positive"].append(st)
        else:
            res["negative"].append(st)
    return res


def tristate_analysis(expr, hiz, inputs, pin):
    """For a tri-state output (function `expr`, high-Z condition `hiz`) and input `pin`: the states of the other
    inputs in which toggling the pin switches the output between high-Z and driven. Returns a list of
    dict(state, enable=<pin value that drives the output>, value=<the driven value, 0 or 1>)."""
    others = [n for n in inputs if n != pin]
    out = []
    for st in states(others):
        z0, z1 = hiz.eval({**st, pin: 0}), hiz.eval({**st, pin: 1})
        if z0 == z1:
            continue
        en = 0 if z1 else 1
        out.append({"state": st, "enable": en, "value": expr.eval({**st, pin: en})})
    return out


def timing_sense(analysis):
    """Liberty timing_sense from an arc analysis; None when the pin never changes the output."""
    pos, neg = bool(analysis["positive"]), bool(analysis["negative"])
    if pos and neg:
        return "non_unate"
    if pos:
        return "positive_unate"
    if neg:
        return "negative_unate"
    return None
