"""Sizes a bootstrapped N-path mixer switch and its power-on reset from one spec file."""
