"""quefrac clock generator: bench measurements."""
