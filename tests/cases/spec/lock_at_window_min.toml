# ---------------------------------------------------------------------------
# lock_at_window_min.toml -- count.lock_threshold 200, on window_min 200
# ---------------------------------------------------------------------------

kit = "sky130"

[supply]
nominal_v     = 1.8
tolerance_pct = 10

[temperature]
min_c = -40
max_c = 125

[count]
lock_threshold = 200
window_min     = 200
window_max     = 500

[ring]
stages     = 15
min_stages = 5
max_stages = 15
