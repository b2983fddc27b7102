"""Link model of the Niaplex slice: peak distortion, margins and slicer decisions from corner pulses."""
from .budget import Q, q_of_rate
from .link import JITTER_RMS, Link, check_codes
from .pulses import FORMAT, Pulse, PulseFileError
from .stream import Stream

__all__ = ["FORMAT", "JITTER_RMS", "Link", "Pulse", "PulseFileError", "Q", "Stream", "check_codes", "q_of_rate"]
