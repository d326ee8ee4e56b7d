# Cell generators
from . import ucml_bias, ucml_buf_x1, ucml_latch, ucml_mux2, ucml_tap

CELLS = {
    "ucml_bias": ucml_bias.draw,
    "ucml_buf_x1": ucml_buf_x1.draw,
    "ucml_latch": ucml_latch.draw,
    "ucml_mux2": ucml_mux2.draw,
    "ucml_tap": ucml_tap.draw,
}
