"""Measurement code of hagstone-flash: spectra, ramp codes and static linearity."""
