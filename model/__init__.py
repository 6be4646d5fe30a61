"""Behavioural model of the algorithmic converter, with parameters from block simulations."""
