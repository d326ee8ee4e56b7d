# Device sizes
# Lengths in nm. Every tail repeats the bias diode's unit, so the mirror ratio is the unit count.
TAIL_UNIT = {"fingers": 2, "finger_width": 2000, "length": 500}

SIZES = {
    "ucml_bias": {
        "diode_units": 1,
        "replica": {"fingers": 1, "finger_width": 1200, "length": 130},
        "gate_resistor": {"width": 800, "length": 4400},
        "filter": {"fingers": 25, "finger_width": 12000, "length": 1000},
    },
    "ucml_buf_x1": {
        "tail_units": 6,
        "pair": {"fingers": 4, "finger_width": 3000, "length": 130},
        "load": {"width": 800, "length": 4400},
    },
    # Clock pair wider on its hold side (CLK_N), as the latch sizing study chose
    "ucml_latch": {
        "tail_units": 6,
        "clock": {"fingers": 6, "finger_width": 2500, "length": 130, "right": {"fingers": 8, "finger_width": 2500}},
        "data": {"fingers": 4, "finger_width": 2500, "length": 130},
        "hold": {"fingers": 6, "finger_width": 2500, "length": 130},
        "load": {"width": 800, "length": 4400},
    },
    "ucml_mux2": {
        "tail_units": 6,
        "select": {"fingers": 10, "finger_width": 3000, "length": 130},
        "data": {"fingers": 10, "finger_width": 3000, "length": 130},
        "load": {"width": 800, "length": 4400},
    },
}

# Cells sized ahead of their layout, so that the template bands hold them
PLANNED = {}

PAIRS = ("pair", "clock", "select", "data", "hold")


# Largest value of a part over every drawn and planned cell that has it, the right half of an unequal pair included
def largest(parts, key):
    parts = (parts,) if isinstance(parts, str) else parts
    sizes = list(SIZES.values()) + list(PLANNED.values())
    return max(max(size[part][key], size[part].get("right", {}).get(key, 0))
               for size in sizes for part in parts if part in size)
