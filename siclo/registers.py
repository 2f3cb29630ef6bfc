"""Register reset values of siclo_ctrl, read by the benches so that they run the codes the chip starts with."""

CTRL_RESET = 0x0B
MANUAL_RESET = 0x80
PUMP_RESET = 0x33          # every band's pump register


def pump_codes(value=PUMP_RESET):
    """icp_i and icp_p of one pump register."""
    return value & 0x7, (value >> 4) & 0x7


def ratio_code(value=CTRL_RESET):
    """ctrl.ratio, bits 3:2."""
    return (value >> 2) & 0x3
