# Device sizes
# Lengths in nm. Every tail repeats the bias diode's unit, so the mirror ratio is the unit count.
TAIL_UNIT = {"fingers": 2, "finger_width": 2000, "length": 500}

SIZES = {
    "ucml_bias": {
        "diode_units": 1,
        "gate_resistor": {"width": 800, "length": 6800},
    },
    "ucml_buf_x1": {
        "tail_units": 4,
        "pair": {"fingers": 4, "finger_width": 2500, "length": 130},
        "load": {"width": 800, "length": 6800},
    },
}


# Largest value of a part over the cells that have it
def largest(part, key):
    return max(size[part][key] for size in SIZES.values() if part in size)
