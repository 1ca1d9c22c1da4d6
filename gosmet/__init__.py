"""Measurement, trim and bench scripts for the Gosmet voltage-to-frequency converter."""
