"""Own layout checks: they read the written GDS with gdstk and share no code with the generators."""
