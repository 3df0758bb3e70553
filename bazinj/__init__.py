"""bazinj converter: measurement, trim and bench code."""
