"""Liberty characterisation of the BELAS cells"""

from belas.char.measure import clk_q
from belas.char.search import hold, setup

__all__ = ["clk_q", "hold", "setup"]
