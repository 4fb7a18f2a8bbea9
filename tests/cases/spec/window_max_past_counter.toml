# ---------------------------------------------------------------------------
# window_max_past_counter.toml -- count.window_max 1024, past the 10-bit counter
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
window_min     = 200
window_max     = 1024

[ring]
stages     = 15
min_stages = 5
max_stages = 15
