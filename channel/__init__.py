"""Interposer channel of the read slice benches."""
