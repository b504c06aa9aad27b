"""Measurement, trim and model code of the gelresiduestage macro."""
