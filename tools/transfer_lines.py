"""Constants of the datasheet's nominal transfer lines, as benches/transfer.inc holds them."""
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TRANSFER = os.path.join(ROOT, "benches", "transfer.inc")
NAMES = ("transfer_tx", "transfer_vx", "transfer_s0", "transfer_s1")


def read_transfer(path=TRANSFER):
    """transfer_tx, transfer_vx, transfer_s0 and transfer_s1; a missing one raises ValueError."""
    text = open(path).read()
    constants = {}
    for name in NAMES:
        match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise ValueError(f"{name} is not in {os.path.basename(path)}")
        constants[name] = float(match.group(1))
    return constants
