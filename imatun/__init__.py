"""Sizing and trim of the pulsegen impulse generator on SKY130."""

__version__ = "0.1.0"
