# ======================================================================================================
# monitor.py    storage thresholds and the switch
# ======================================================================================================

from dataclasses import dataclass


@dataclass
class Monitor:
    """Thresholds read on a slow ramp, and the delay from a crossing to SWON on a fast one."""
    rise_v: float
    fall_v: float
    rise_delay_s: float
    fall_delay_s: float

    def __post_init__(self):
        if not self.fall_v < self.rise_v:
            raise ValueError(f"monitor: falling threshold {self.fall_v} V not below rising {self.rise_v} V")
        # A lead of up to 0.1 us comes from the divider's compensation; more is a misread edge.
        if self.rise_delay_s < -0.1e-6 or self.fall_delay_s < -0.1e-6:
            raise ValueError("monitor: switching leads the threshold by more than 0.1 us")

    @property
    def rise_wait_s(self):
        """Time from a rising crossing to the closing in the records, which cannot close before it."""
        return max(self.rise_delay_s, 0.0)

    @property
    def fall_wait_s(self):
        return max(self.fall_delay_s, 0.0)

    @property
    def hysteresis_v(self):
        return self.rise_v - self.fall_v


@dataclass
class Switch:
    ron_ohm: float
