"""ostium: current-input hysteretic sigma-delta converter, measurement and model code."""
