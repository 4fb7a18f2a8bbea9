# ---------------------------------------------------------------------------
# temperature_min_equal_max.toml -- temperature.min_c equal to max_c
# ---------------------------------------------------------------------------

kit = "sky130"

[supply]
nominal_v     = 1.8
tolerance_pct = 10

[temperature]
min_c = 125
max_c = 125

[count]
lock_threshold = 272
window_min     = 200
window_max     = 500

[ring]
stages     = 15
min_stages = 5
max_stages = 15
