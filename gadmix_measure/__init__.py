"""Figures for the gadmix testbenches, computed from the raw files that ngspice writes."""
