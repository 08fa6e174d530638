"""kamber-loop measurement and model code."""
