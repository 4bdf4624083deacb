"""Behavioural model of the bandpass modulator and its SNDR estimator."""
