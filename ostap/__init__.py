"""OSTAP channel measurements."""
