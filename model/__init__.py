"""Behavioural model, measurements and trim procedure of the Lestrel flash ADC."""
