"""Figures of the Gonda channel from ngspice bench logs."""
