kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "loop_gain"
figure = "loop.loop_gain_db"
min = 55
