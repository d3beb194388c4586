"""Measurement code of the reecap SAR ADC."""
