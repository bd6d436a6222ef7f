"""The model of habgmc's ladder (model/ladder.py) and its fit to the block bench (model/fit.py)."""
