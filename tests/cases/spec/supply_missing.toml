# ---------------------------------------------------------------------------
# supply_missing.toml -- no supply table
# ---------------------------------------------------------------------------

kit = "sky130"

[temperature]
min_c = -40
max_c = 125

[count]
lock_threshold = 272
window_min     = 200
window_max     = 500

[ring]
stages     = 15
min_stages = 5
max_stages = 15
