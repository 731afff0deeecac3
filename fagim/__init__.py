"""Fagim measurement code: IF-tone extraction and the frozen-LO-phase noise estimate."""
