# Test configuration of the datasheet table, drawn core

[[spec]]
name = "rise_m10"
figure = "rise_m10.t_rise_us"
max = 1
unit = "us"
about = "Rail from 0 V into 10 pF || 1 MOhm passes 1.1 V, extracted core"
