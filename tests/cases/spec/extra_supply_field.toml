# ---------------------------------------------------------------------------
# extra_supply_field.toml -- an unknown field in supply, nominal (a misspelt nominal_v)
# ---------------------------------------------------------------------------

kit = "sky130"

[supply]
nominal_v     = 1.8
tolerance_pct = 10
nominal       = 1.8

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
