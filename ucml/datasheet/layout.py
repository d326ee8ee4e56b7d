# Cells, kit counterparts and spec rows of the datasheet
from dataclasses import dataclass


@dataclass(frozen=True)
class Cell:
    name: str
    function: str
    kit: str = ""
    swing: str = ""
    tail: str = ""
    toggle: str = ""
    power: str = ""
    benches: tuple = ()


@dataclass(frozen=True)
class Comparison:
    label: str
    ucml: str
    kit: str
    ratio: str
    ucml_arc: str = ""
    kit_arc: str = ""


@dataclass(frozen=True)
class Power:
    cell: str
    kit: str
    ucml: str
    rates: tuple
    crossover: str


CELLS = (
    Cell("ucml_buf_x1", "Y = A", "sg13g2_buf_1",
         "buf_x1_swing", "buf_x1_tail_current", "buf_x1_toggle", "kit_ucml_buf_x1_power",
         (("swing over Itail x RL, least", "buf_x1_swing_ratio", "least"),
          ("delay of the pair's difference, worst edge", "buf_x1_delay", "greatest"))),
    Cell("ucml_latch", "Q = D while CLK = 1, held while CLK = 0", "sg13g2_dlhq_1",
         "latch_swing", "latch_tail_current", "latch_toggle", "kit_ucml_latch_power",
         (("swing over Itail x RL, least", "latch_swing_ratio", "least"),
          ("held differential, D opposite, least", "latch_held", "least"),
          ("least CLK to Q less latest hardened hold", "latch_hold_margin", "least"))),
    Cell("ucml_mux2", "Y = S ? A1 : A0", "sg13g2_mux2_1",
         "mux2_swing", "mux2_tail_current", "mux2_rate", "kit_ucml_mux2_power",
         (("swing over Itail x RL, least", "mux2_swing_ratio", "least"),)),
    Cell("ucml_bias", "makes VBN from IREF"),
    Cell("ucml_tap", "substrate ties on the rails and the bias track"),
)

DELAYS = (
    Comparison("buffer", "kit_ucml_buf_x1_delay", "kit_sg13g2_buf_1_delay", "kit_buf_x1_delay",
               "ucml_buf_x1 A to Y", "sg13g2_buf_1 A to X"),
    Comparison("latch", "kit_ucml_latch_delay", "kit_sg13g2_dlhq_1_delay", "kit_latch_delay",
               "ucml_latch CLK to Q", "sg13g2_dlhq_1 GATE to Q"),
    Comparison("mux data", "kit_ucml_mux2_data_delay", "kit_sg13g2_mux2_1_data_delay", "kit_mux2_data_delay",
               "ucml_mux2 A0 to Y", "sg13g2_mux2_1 A0 to X"),
    Comparison("mux select", "kit_ucml_mux2_select_delay", "kit_sg13g2_mux2_1_select_delay", "kit_mux2_select_delay",
               "ucml_mux2 S to Y", "sg13g2_mux2_1 S to X"),
)

POWERS = (
    Power("ucml_buf_x1", "sg13g2_buf_1", "kit_ucml_buf_x1_power",
          ((1, "kit_sg13g2_buf_1_power_1"), (2, "kit_sg13g2_buf_1_power_2"), (4, "kit_sg13g2_buf_1_power_4")),
          "kit_buf_x1_crossover"),
    Power("ucml_latch", "sg13g2_dlhq_1", "kit_ucml_latch_power",
          ((1, "kit_sg13g2_dlhq_1_power_1"), (2, "kit_sg13g2_dlhq_1_power_2"), (4, "kit_sg13g2_dlhq_1_power_4")),
          "kit_latch_crossover"),
    Power("ucml_mux2", "sg13g2_mux2_1", "kit_ucml_mux2_power",
          ((1, "kit_sg13g2_mux2_1_power_1"), (2, "kit_sg13g2_mux2_1_power_2"), (4, "kit_sg13g2_mux2_1_power_4")),
          "kit_mux2_crossover"),
)

RATE = Comparison("ucml_mux2 and sg13g2_mux2_1", "kit_ucml_mux2_rate", "kit_sg13g2_mux2_1_rate", "kit_mux2_rate")

BIAS_VBN = "bias_vbn"
BIAS_TAIL = "bias_tail_current"

# Buffer of the delay plot and its kit counterpart, each with its arc
PLOT = (("ucml_buf_x1", "A", ("Y", "Y_N")), ("sg13g2_buf_1", "A", ("X",)))
PLOT_SLEW = 0.030
PLOT_LOADS = tuple(0.005 * step for step in range(1, 25))


def row_names():
    names = []
    for cell in CELLS:
        names += [name for name in (cell.swing, cell.tail, cell.toggle, cell.power) if name]
        names += [name for _, name, _ in cell.benches]
    for comparison in DELAYS + (RATE,):
        names += [comparison.ucml, comparison.kit, comparison.ratio]
    for power in POWERS:
        names += [power.ucml, *(name for _, name in power.rates), power.crossover]
    names += [BIAS_VBN, BIAS_TAIL]
    return list(dict.fromkeys(names))
