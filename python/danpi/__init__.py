"""Measurement code of the danpi ADC."""
