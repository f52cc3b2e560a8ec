"""Tulpix channel measurements over ngspice output."""
