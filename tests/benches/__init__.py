"""Independent simulation benches (own deck text, own reading) for the sign-off tests."""
