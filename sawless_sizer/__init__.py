"""sawless-sizer: sizing and layout of receiver base-band blocks on IHP SG13G2."""

__version__ = "0.1.0"
