[[spec]]
name = "line"
figure = "demo.line_pct"
max = 10
unit = "%"

[[spec]]
name = "spread"
figure = "demo.ones"
min = 0.38
max = 0.62
