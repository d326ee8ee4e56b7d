# Cell generators
from . import ucml_bias, ucml_buf_x1

CELLS = {
    "ucml_bias": ucml_bias.draw,
    "ucml_buf_x1": ucml_buf_x1.draw,
}
