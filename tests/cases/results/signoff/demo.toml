include = "tests/cases/results/signoff/demo.limits.toml"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "flow"
command = "tclsh flow/run.tcl"
no_corners = "the flow times its own corners"

[[spec]]
name = "slack"
figure = "flow.slack"
min = 0
unit = "ns"
about = "Setup slack"
