# Cyclic RSD ADC cell, 6 bits, on IHP SG13G2
kit = "ihp-sg13g2"

[adc]
bits = 6
fsr_vpp = 0.4          # single-ended full-scale range, V
clock_hz = 10e6
duty = 0.5

[supply]
vdd_min = 1.08
vdd_max = 1.2
vdd_nominal = 1.2

[bias]
vcm = 0.6
ibias_a = 5e-6

[budget]
unit_cap_um = 4.0          # side of one cap_cmim unit
units_per_cap = 4          # C1, C2 and C3 each
wiring_cap_f = 20e-15      # estimate on vres before layout
comparator_cap_f = 10e-15  # both comparator inputs on vres, estimate
settle_fraction = 1e-3
settle_time_s = 40e-9
settle_time_ns = 40
loop_gain_margin_db = 6.0
loop_gain_min_db = 55.0
phase_margin_deg = 60.0
supply_current_a = 100e-6
