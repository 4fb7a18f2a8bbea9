# ---------------------------------------------------------------------------
# window_min_above_max.toml -- count.window_min 500 above window_max 400
# ---------------------------------------------------------------------------

kit = "sky130"

[supply]
nominal_v     = 1.8
tolerance_pct = 10

[temperature]
min_c = -40
max_c = 125

[count]
lock_threshold = 272
window_min     = 500
window_max     = 400

[ring]
stages     = 15
min_stages = 5
max_stages = 15
