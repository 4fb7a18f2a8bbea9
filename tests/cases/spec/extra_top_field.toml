# ---------------------------------------------------------------------------
# extra_top_field.toml -- an unknown top-level field, name
# ---------------------------------------------------------------------------

kit = "sky130"
name = "bfd"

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
min_stages = 5
max_stages = 15
