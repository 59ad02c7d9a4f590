"""CAVSEL measurement: waveforms from ngspice wrdata files turned into figures.

read_wrdata   vectors of one wrdata file (wr_singlescale, wr_vecnames)
supply_energy E = -integral v i dt over a window; average_power, mean_current
crossing      n-th interpolated crossing of a level; first_reach, delay
level         one logic level, None where undecided
sample_bits   logic levels at sample times; word, compare_words, flips, ever_flipped
Every function raises MeasureError rather than return a figure it could not measure.
"""

from .data import compare_words, ever_flipped, flips, level, sample_bits, word
from .energy import average_power, mean_current, supply_energy
from .errors import MeasureError
from .timing import crossing, crossings, delay, first_reach
from .wave import Waveforms, read_wrdata, vector_key

__all__ = [
    "MeasureError",
    "Waveforms", "read_wrdata", "vector_key",
    "supply_energy", "average_power", "mean_current",
    "crossing", "crossings", "first_reach", "delay",
    "level", "sample_bits", "word", "compare_words", "flips", "ever_flipped",
]
