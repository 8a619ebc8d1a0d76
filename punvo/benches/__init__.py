"""Command benches of the characterisation script."""
