from dataclasses import dataclass


@dataclass(frozen=True)
class OperatingPoint:
    tail_ua: float      # unit tail current
    swing_v: float      # single-ended swing
    iref_ua: float      # reference current into cml_bias

    @property
    def load_ohm(self):
        return self.swing_v / (self.tail_ua * 1e-6)


nominal = OperatingPoint(tail_ua=200.0, swing_v=0.30, iref_ua=50.0)

# Unit cells (two loads on VBP, one tail on VBN, as in cml_buf) that one cml_bias may feed
MOST_CELLS = 64
