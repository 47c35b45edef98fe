"""Waveform measurements for the TERDA benches."""

from .errors import MeasurementError
from .wrdata import read_key_values, read_wrdata
from .spectrum import envelope, power_dbm, resample, tone_amplitude, tone_amplitudes
from .figures import (
    CompressionPoint,
    compression_point,
    crossing_time,
    drain_gate_stress,
    entry_time,
    im3_dbc,
    oip3_dbm,
    peak_envelope_dbm,
    rated_output_dbm,
    record_delta_db,
    record_mean_rms,
    record_minimum,
    settling_time,
    sideband_dbc,
    window_mean,
)

__all__ = [
    "CompressionPoint",
    "MeasurementError",
    "compression_point",
    "crossing_time",
    "drain_gate_stress",
    "entry_time",
    "envelope",
    "im3_dbc",
    "oip3_dbm",
    "peak_envelope_dbm",
    "power_dbm",
    "read_key_values",
    "rated_output_dbm",
    "read_wrdata",
    "record_delta_db",
    "record_mean_rms",
    "record_minimum",
    "resample",
    "settling_time",
    "sideband_dbc",
    "tone_amplitude",
    "tone_amplitudes",
    "window_mean",
]
