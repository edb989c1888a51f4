"""Sizes an LDO and its trim DAC on IHP SG13G2 from equations, and emits its views."""
