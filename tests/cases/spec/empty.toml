# ---------------------------------------------------------------------------
# empty.toml -- an empty file
# ---------------------------------------------------------------------------

