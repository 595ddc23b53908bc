from edevo.measure import (
    Envelope,
    NoTone,
    Tone,
    envelope,
    kvco_max,
    overlap_pct,
    settle_time,
    swing,
    tone,
    worst,
    worst_item,
)
from edevo.wave import MeasureError, read_wave

__all__ = [
    "Envelope",
    "MeasureError",
    "NoTone",
    "Tone",
    "envelope",
    "kvco_max",
    "overlap_pct",
    "read_wave",
    "settle_time",
    "swing",
    "tone",
    "worst",
    "worst_item",
]
