# ---------------------------------------------------------------------------
# stages_boolean.toml -- ring.stages is a boolean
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
stages     = true
min_stages = 5
max_stages = 15
