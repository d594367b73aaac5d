# ----------------------------------------------------------------------------
# settings.py : library settings of the characterisation
# ----------------------------------------------------------------------------

from dataclasses import dataclass


@dataclass(frozen=True)
class Settings:
    capacitance_slew: float = 0.1e-9    # 20 % to 80 % slew of the capacitance edge
    capacitance_window: str = "slew"    # part of the edge that rise_capacitance and fall_capacitance take
    output_load: float = 5e-15          # on every output that is not the pin under test
    hold: float = 2e-9                  # first hold after each edge
    hold_doublings: int = 3
    settle_share: float = 1e-3          # of the edge's peak current, at the end of a hold
    lead: float = 0.1e-9                # quiet time before the first edge
    step: float = 2e-12                 # largest transient time step
    miller_share: float = 0.30          # finding threshold, share of the switching value
    workers: int = 2


DEFAULT = Settings()
