"""Sizing, drawing and sign-off of one tap of an analog FIR self-interference canceller."""

__version__ = "0.1.0"
