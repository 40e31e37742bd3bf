# Draws the LDO's blocks and its top cell from the kit's PCells into build/gds, one file a cell
from bias_startup import bias_startup
from error_amp import error_amp
from ldo import ldo
from level_shift import level_shift
from pass_stage import pass_stage
from ptat_bias import ptat_bias

if __name__ == "__main__":
    blocks = error_amp(), ptat_bias(), bias_startup(), pass_stage(), level_shift()
    for drawing in blocks:
        drawing.write()
    ldo(*blocks).write()
