# ---------------------------------------------------------------------------
# supply_not_table.toml -- supply is a number, not a table
# ---------------------------------------------------------------------------

kit = "sky130"
supply = 1.8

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
