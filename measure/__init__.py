from .checks import check_axis
from .wrdata import read_wrdata
from .rawfile import read_raw, nodesets
from .noise import integrated_noise_uvrms
from .response import (mag_db, gain_at_db, ripple_db, attenuation_db,
                       f3db_hz, notch_frequencies_hz)
from .thd import thd_dbc
from .trim import pick_trim_code
from .tones import tone_amplitudes
from .loop import phase_margin_deg, unity_gain_hz, double_injection, injection_ratios

__all__ = [
    "check_axis", "read_wrdata", "read_raw", "nodesets", "integrated_noise_uvrms", "mag_db",
    "gain_at_db", "ripple_db", "attenuation_db", "f3db_hz",
    "notch_frequencies_hz", "thd_dbc", "pick_trim_code",
    "tone_amplitudes", "phase_margin_deg", "unity_gain_hz", "double_injection",
    "injection_ratios",
]
