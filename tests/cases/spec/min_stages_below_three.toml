# ---------------------------------------------------------------------------
# min_stages_below_three.toml -- ring.min_stages 1, under the least ring of 3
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
window_max     = 500

[ring]
stages     = 15
min_stages = 1
max_stages = 15
