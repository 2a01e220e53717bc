import itertools
import re

import pytest

from metherm.logic import LogicError, Machine, parse

# DESCRIPTIONS
DFFHQN = dict(inputs=["CLK", "D"], outputs={"QN": "IQN"},
              ff={"variables": ["IQN", "IQNN"], "clocked_on": "CLK", "next_state": "!D"})
DHL = dict(inputs=["CLK", "D"], outputs={"Q": "IQ"},
           latch={"variables": ["IQ", "IQN"], "enable": "CLK", "data_in": "D"})
DLL = dict(inputs=["CLK", "D"], outputs={"Q": "IQ"},
           latch={"variables": ["IQ", "IQN"], "enable": "!CLK", "data_in": "D"})
SDFH = dict(inputs=["CLK", "D", "SE", "SI"], outputs={"QN": "IQN"},
            ff={"variables": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "(SE&SI)|(!SE&D)"})
ASYNC = dict(inputs=["CLK", "D", "RN", "SN"], outputs={"QN": "IQN"},
             ff={"variables": ["IQN", "IQNN"], "clocked_on": "CLK", "next_state": "!D", "preset": "!RN",
                 "clear": "!SN", "clear_preset_var1": "H", "clear_preset_var2": "L"})
TABLE_LATCH = dict(inputs=["CLK", "D"], outputs={"Q": "IQ"},
                   statetable={"inputs": ["CLK", "D"], "internal": ["IQ"],
                               "table": "H L : - : L, H H : - : H, L - : - : N"})
TABLE_FLOP = dict(inputs=["CLK", "D"], outputs={"Q": "IQ"},
                  statetable={"inputs": ["CLK", "D"], "internal": ["IQ"],
                              "table": "R L : - : L, R H : - : H, F - : - : N, H - : - : N, L - : - : N"})


def check(cell, rows):
    """rows: (inputs then variables before, event, output after)."""
    machine = Machine(**cell)
    for values, (pin, level), expected in rows:
        state = dict(zip(machine.inputs + machine.variables, values))
        assert machine.output(machine.step(state, pin, level)) == expected, (values, pin, level)
    return machine


# EXPRESSIONS

@pytest.mark.parametrize("text, truth", [
    ("A+B*C", lambda a, b, c: a | (b & c)),
    ("A|B&C", lambda a, b, c: a | (b & c)),
    ("!A^B", lambda a, b, c: (1 - a) ^ b),
    ("A B", lambda a, b, c: a & b),
    ("A B + C", lambda a, b, c: (a & b) | c),
    ("A ^ B C", lambda a, b, c: (a ^ b) & c),
    ("A'", lambda a, b, c: 1 - a),
    ("!A'", lambda a, b, c: a),
    ("(A+B)'C", lambda a, b, c: (1 - (a | b)) & c),
    ("!(A | 0) & 1", lambda a, b, c: 1 - a),
])
def test_precedence(text, truth):
    expr = parse(text)
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert expr.value({"A": a, "B": b, "C": c}) == truth(a, b, c), (text, a, b, c)
    assert expr.text == text


def test_names_and_three_values():
    assert parse("(SE&SI)|(!SE&D)").names == {"SE", "SI", "D"}
    assert parse("A & B").value({"A": 0, "B": None}) == 0
    assert parse("A & B").value({"A": 1, "B": None}) is None
    assert parse("A | B").value({"A": 1, "B": None}) == 1
    assert parse("A | B").value({"A": 0, "B": None}) is None
    assert parse("!A").value({"A": None}) is None
    assert parse("A ^ B").value({"A": None, "B": 1}) is None
    assert parse("A | !A").value({"A": None}) == 1  # exact: the unknown does not matter here
    assert parse("(S&A)|(!S&B)").value({"S": None, "A": 1, "B": 1}) == 1
    with pytest.raises(LogicError, match="B"):
        parse("A & B").value({"A": 1})


@pytest.mark.parametrize("text", ["", "  ", "A &", "& A", "(A", "A)", "(A))", "()", "A + + B", "!", "'A", "A ^",
                                  "A $ B", "A - B", "2", "10", "A &| B"])
def test_garbled_text_raises(text):
    with pytest.raises(LogicError, match=re.escape(repr(text))):
        parse(text)


def test_machine_checks_its_description():
    with pytest.raises(LogicError, match="QX"):
        Machine(["CLK", "D"], {"Q": "QX"}, latch={"variables": ["IQ", "IQN"], "enable": "CLK", "data_in": "D"})
    with pytest.raises(LogicError, match="E"):
        Machine(["CLK", "D"], {"Q": "IQ"}, latch={"variables": ["IQ", "IQN"], "enable": "CLK & E", "data_in": "D"})
    with pytest.raises(LogicError, match="exactly one"):
        Machine(["CLK", "D"], {"Q": "IQ"})
    with pytest.raises(LogicError, match="exactly one"):
        Machine(**DHL, ff=DFFHQN["ff"])
    with pytest.raises(LogicError, match="already"):
        Machine(**DHL).step({"CLK": 0, "D": 1, "IQ": 1, "IQN": 0}, "D", 1)


# CELLS

def test_dffhqnx1():
    machine = check(DFFHQN, [
        # CLK D IQN IQNN
        ((0, 1, 1, 0), ("CLK", 1), 0),
        ((0, 0, 0, 1), ("CLK", 1), 1),
        ((0, 0, 1, 0), ("CLK", 1), 1),
        ((1, 0, 0, 1), ("CLK", 0), 0),
        ((1, 1, 1, 0), ("D", 0), 1),
        ((0, 1, 0, 1), ("D", 0), 0),
    ])
    assert machine.power_up({"CLK": 1, "D": 0})["IQN"] is None


def test_dhlx1():
    machine = check(DHL, [
        # CLK D IQ IQN
        ((1, 0, 0, 1), ("D", 1), 1),
        ((1, 1, 1, 0), ("D", 0), 0),
        ((0, 1, 0, 1), ("CLK", 1), 1),
        ((1, 1, 1, 0), ("CLK", 0), 1),
        ((0, 0, 1, 0), ("D", 1), 1),
        ((0, 1, 1, 0), ("D", 0), 1),
    ])
    assert machine.power_up({"CLK": 1, "D": 1}) == {"CLK": 1, "D": 1, "IQ": 1, "IQN": 0}
    assert machine.power_up({"CLK": 0, "D": 1})["IQ"] is None


def test_dllx1():
    check(DLL, [
        # CLK D IQ IQN
        ((0, 0, 0, 1), ("D", 1), 1),
        ((1, 1, 0, 1), ("CLK", 0), 1),
        ((0, 0, 0, 1), ("CLK", 1), 0),
        ((1, 0, 0, 1), ("D", 1), 0),
        ((1, 1, 1, 0), ("D", 0), 1),
    ])


def test_sdfhx1():
    check(SDFH, [
        # CLK D SE SI IQ IQN
        ((0, 1, 0, 0, 0, 1), ("CLK", 1), 0),
        ((0, 0, 0, 1, 1, 0), ("CLK", 1), 1),
        ((0, 0, 1, 1, 0, 1), ("CLK", 1), 0),
        ((0, 1, 1, 0, 1, 0), ("CLK", 1), 1),
        ((1, 1, 1, 0, 1, 0), ("CLK", 0), 0),
        ((0, 0, 1, 1, 0, 1), ("SE", 0), 1),
    ])


def test_flop_with_clear_and_preset():
    machine = check(ASYNC, [
        # CLK D RN SN IQN IQNN
        ((0, 1, 1, 1, 0, 1), ("RN", 0), 1),
        ((0, 1, 0, 1, 1, 0), ("CLK", 1), 1),
        ((0, 0, 1, 1, 1, 0), ("SN", 0), 0),
        ((0, 0, 1, 0, 0, 1), ("CLK", 1), 0),
        ((0, 0, 1, 0, 0, 1), ("RN", 0), 1),
        ((0, 0, 0, 0, 1, 0), ("RN", 1), 0),
        ((0, 0, 0, 0, 1, 0), ("SN", 1), 1),
        ((0, 0, 0, 1, 1, 0), ("RN", 1), 1),
        ((0, 0, 1, 0, 0, 1), ("SN", 1), 0),
    ])
    both = {"CLK": 0, "D": 0, "RN": 0, "SN": 0}
    assert machine.power_up(both) == {**both, "IQN": 1, "IQNN": 0}
    assert [machine.output(state) for state in machine.trace(both, [("RN", 1), ("SN", 1)])] == [1, 0, 0]
    assert [machine.output(state) for state in machine.trace(both, [("SN", 1), ("RN", 1)])] == [1, 1, 1]
    assert len(machine.stable_states()) == 20  # 8 released, 4 for each asserted combination


def test_clear_preset_settings():
    toggle = dict(ASYNC, ff={**ASYNC["ff"], "clear_preset_var1": "T", "clear_preset_var2": "N"})
    machine = Machine(**toggle)
    states = machine.trace({"CLK": 0, "D": 0, "RN": 1, "SN": 0}, [("RN", 0), ("D", 1), ("CLK", 1)])
    assert [(state["IQN"], state["IQNN"]) for state in states] == [(0, 1), (1, 1), (1, 1), (1, 1)]
    missing = dict(ASYNC, ff={key: value for key, value in ASYNC["ff"].items() if not key.startswith("clear_preset")})
    with pytest.raises(LogicError, match="clear_preset_var1"):
        Machine(**missing).power_up({"CLK": 0, "D": 0, "RN": 0, "SN": 0})


def test_statetable_latch():
    machine = check(TABLE_LATCH, [
        # CLK D IQ
        ((1, 0, 0), ("D", 1), 1),
        ((1, 1, 1), ("D", 0), 0),
        ((0, 1, 0), ("CLK", 1), 1),
        ((1, 1, 1), ("CLK", 0), 1),
        ((0, 0, 1), ("D", 1), 1),
        ((0, 1, 1), ("D", 0), 1),
    ])
    assert machine.power_up({"CLK": 1, "D": 0}) == {"CLK": 1, "D": 0, "IQ": 0}
    assert [state["IQ"] for state in machine.stable_states()] == [0, 1, 0, 1, 0, 1]


def test_statetable_edge_flop():
    machine = check(TABLE_FLOP, [
        # CLK D IQ
        ((0, 1, 0), ("CLK", 1), 1),
        ((0, 0, 1), ("CLK", 1), 0),
        ((1, 0, 1), ("CLK", 0), 1),
        ((1, 1, 0), ("D", 0), 0),
        ((0, 0, 1), ("D", 1), 1),
    ])
    assert machine.power_up({"CLK": 1, "D": 1})["IQ"] is None


def test_statetable_that_never_settles_raises():
    table = "H : L : H, H : H : L, L : - : N"  # A high inverts IQ at every pass
    machine = Machine(["A"], {"Y": "IQ"}, statetable={"inputs": ["A"], "internal": ["IQ"], "table": table})
    with pytest.raises(LogicError, match="settle"):
        machine.step({"A": 0, "IQ": 0}, "A", 1)
    with pytest.raises(LogicError, match="three|values"):
        Machine(["A"], {"Y": "IQ"}, statetable={"inputs": ["A"], "internal": ["IQ"], "table": "H : L"})


# STABLE STATES

def test_stable_states_of_the_latch():
    assert Machine(**DHL).stable_states() == [
        {"CLK": 0, "D": 0, "IQ": 0, "IQN": 1}, {"CLK": 0, "D": 0, "IQ": 1, "IQN": 0},
        {"CLK": 0, "D": 1, "IQ": 0, "IQN": 1}, {"CLK": 0, "D": 1, "IQ": 1, "IQN": 0},
        {"CLK": 1, "D": 0, "IQ": 0, "IQN": 1}, {"CLK": 1, "D": 1, "IQ": 1, "IQN": 0},
    ]


def test_stable_states_of_the_flop():
    assert [tuple(state.values()) for state in Machine(**DFFHQN).stable_states()] == [
        (0, 0, 0, 1), (0, 0, 1, 0), (0, 1, 0, 1), (0, 1, 1, 0),
        (1, 0, 0, 1), (1, 0, 1, 0), (1, 1, 0, 1), (1, 1, 1, 0),
    ]


# REACH

@pytest.mark.parametrize("cell, target, out, levels, events", [
    (DFFHQN, {"CLK": 0, "D": 1}, 1, {"CLK": 0, "D": 0}, [("CLK", 1), ("CLK", 0), ("D", 1)]),
    (DHL, {"CLK": 0, "D": 1}, 0, {"CLK": 1, "D": 0}, [("CLK", 0), ("D", 1)]),
    (DLL, {"CLK": 1, "D": 1}, 0, {"CLK": 0, "D": 0}, [("CLK", 1), ("D", 1)]),
    (SDFH, {"CLK": 0, "D": 0, "SE": 0, "SI": 0}, 0, {"CLK": 0, "D": 1, "SE": 0, "SI": 0},
     [("CLK", 1), ("CLK", 0), ("D", 0)]),
    (ASYNC, {"CLK": 0, "D": 0, "RN": 1, "SN": 1}, 0, {"CLK": 0, "D": 0, "RN": 1, "SN": 0}, [("SN", 1)]),
    (ASYNC, {"CLK": 0, "D": 0, "RN": 1, "SN": 1}, 1, {"CLK": 0, "D": 0, "RN": 0, "SN": 1}, [("RN", 1)]),
    (TABLE_LATCH, {"CLK": 0, "D": 1}, 0, {"CLK": 1, "D": 0}, [("CLK", 0), ("D", 1)]),
    (TABLE_FLOP, {"CLK": 0, "D": 1}, 0, {"CLK": 0, "D": 0}, [("CLK", 1), ("CLK", 0), ("D", 1)]),
    (DHL, {"CLK": 1, "D": 0}, None, {"CLK": 1, "D": 0}, []),
])
def test_reach(cell, target, out, levels, events):
    machine = Machine(**cell)
    assert machine.reach(target, out) == (levels, events)
    final = machine.trace(levels, events)[-1]
    assert {pin: final[pin] for pin in target} == target
    if out is not None:
        assert machine.output(final) == out


def test_reach_raises_for_an_unreachable_target():
    with pytest.raises(LogicError, match="no input sequence"):
        Machine(**DHL).reach({"CLK": 1, "D": 1}, 0)
    with pytest.raises(LogicError, match="every input"):
        Machine(**DHL).reach({"CLK": 1})
