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
