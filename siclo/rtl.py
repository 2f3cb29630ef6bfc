import re
from pathlib import Path

from siclo.measure import MeasurementError


RTL = Path(__file__).resolve().parent.parent / "rtl" / "siclo_ctrl.sv"

CONSTANT = re.compile(r"^\s*localparam\b[^=;]*?\b(\w+)\s*=\s*([^;]+);", re.MULTILINE)
MODE_CASE = re.compile(r"^\s*([A-Z_][A-Z0-9_]*(?:\s*,\s*[A-Z_][A-Z0-9_]*)*)\s*:\s*mode_of\s*=\s*([^;]+);",
                       re.MULTILINE)
MODE_ORDER = re.compile(r"assign\s*\{([^}]*)\}\s*=\s*mode\s*;")


def rtl_constants(text, names):
    """Whole-number localparams of the logic, plain or sized decimal (3'd4)."""
    found = {name: value.strip() for name, value in CONSTANT.findall(text)}
    constants = {}
    for name in names:
        if name not in found:
            raise MeasurementError(f"the logic's RTL has no localparam {name}")
        value = re.fullmatch(r"(?:\d+'s?d)?(\d+)", found[name])
        if not value:
            raise MeasurementError(f"localparam {name} = {found[name]} is not a decimal whole number")
        constants[name] = int(value.group(1))
    return constants


def mode_words(text, states):
    """The analog control levels that siclo_ctrl's mode_of gives each named state, as a dict of
    pin to 0 or 1, in the order of the assign that drives the pins from mode."""
    order = MODE_ORDER.search(text)
    if not order:
        raise MeasurementError("the logic's RTL has no assign of the control pins from mode")
    pins = [pin.strip() for pin in order.group(1).split(",")]
    if not all(re.fullmatch(r"\w+", pin) for pin in pins) or len(set(pins)) != len(pins):
        raise MeasurementError(f"the control pins {pins} are not distinct names")

    words = {}
    for labels, value in MODE_CASE.findall(text):
        for label in re.split(r"\s*,\s*", labels.strip()):
            words[label] = value.strip()
    modes = {}
    for state in states:
        if state not in words:
            raise MeasurementError(f"mode_of gives no word for {state}")
        literal = re.fullmatch(rf"{len(pins)}'b([01]{{{len(pins)}}})", words[state])
        if not literal:
            raise MeasurementError(f"mode_of's word for {state}, {words[state]}, is not a {len(pins)}-bit "
                                   "binary literal")
        modes[state] = {pin: int(bit) for pin, bit in zip(pins, literal.group(1))}
    return modes
