"""Behavioural model of one TERDA path: block runs, fit and model runs."""
