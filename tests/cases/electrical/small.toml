# ------------------------------------------------------------------------------
# small.toml  configuration of the electrical table case
# ------------------------------------------------------------------------------
include = "small.limits.toml"

[[cell]]
name   = "int_cap"
layout = "build/gds/int_cap.gds"

[[bench]]
name = "channel"
deck = "benches/channel.sp"

[[bench]]
name = "linearity"
deck = "benches/linearity.sp"

[[bench]]
name = "mismatch"
deck = "benches/mismatch.sp"

[[bench]]
name    = "model"
command = "python3 model/model_bench.py"
cell    = ["bias"]

[[bench]]
name = "overrange"
deck = "benches/overrange.sp"

[[spec]]
name   = "overrange_max"
figure = "overrange.max_flag"
min    = 1
at     = {bright = ["3u", "10u"]}
about  = "3 and 10 uA read MAX"

[[spec]]
name   = "trip_low"
figure = "comparator_trip.trip_low_mv"
min    = -2.0
max    = 2.0
unit   = "mV"
about  = "lower trip point"
