from fixedleak.timing.arcs import KIT_SLEWS, grid_loads
from fixedleak.timing.views import verilog_view


def record():
    loads = list(grid_loads(0.032))
    slews = list(KIT_SLEWS)
    # each side state's table value encodes its own slew and load index, and side 11 is the slower one
    def grid(scale):
        return [[scale * (10 * row + column) for column in range(len(loads))] for row in range(len(slews))]
    pin = {"sense": "negative_unate", "side_pins": ["A2", "B1"], "left_out": False,
           "tables": {"cell_rise": {"01": grid(1.0), "11": grid(2.0)}, "cell_fall": {"01": grid(3.0), "11": grid(1.0)}}}
    return {"max_capacitance": 0.032, "slews": slews, "loads": loads,
            "pins": {"A1": pin, "A2": dict(pin, left_out=True), "B1": pin}}


def test_the_specify_delay_is_the_slowest_table_entry_at_the_middle_slew_and_load(entries):
    text = verilog_view(entries["fl_o21ai_parfoot"], record())
    # slew index 3 and load index 3: rise 2 * 33 from side 11, fall 3 * 33 from side 01
    assert "    (A1 => Y) = (66, 99);" in text
    assert "(A2 => Y)" not in text
    assert "assign Y = !((A1 | A2) & B1);" in text
    assert "load of 4 fF" in text
