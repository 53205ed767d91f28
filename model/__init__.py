"""Small-signal model of the OSTAP channel."""
