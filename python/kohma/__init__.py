"""KOHMA design scripts: design equations, models, spectra and bench drivers."""
