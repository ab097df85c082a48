include = "signoff/demo.limits.toml"

[[cell]]
name = "tiny"
schematic = "tiny.sp"

[[bench]]
name = "alpha"
command = "true"

[[bench]]
name = "beta"
command = "true"

[[spec]]
name = "window"
figure = "beta.window_ps"
min = 2
max = 8
unit = "ps"
corners = ["tt"]
reason = "one corner is enough for a test"
