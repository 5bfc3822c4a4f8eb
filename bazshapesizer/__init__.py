"""Sizing and proof in simulation of a first-order passive noise-shaping SAR ADC on SKY130."""

__version__ = "0.1.0"
