# Cyclic RSD ADC cell, 5 bits at twice the clock, three quarters of the range and half the comparator margin
kit = "ihp-sg13g2"

[adc]
bits = 5
fsr_vpp = 0.3          # single-ended full-scale range, V
clock_hz = 20e6
duty = 0.5

[supply]
vdd_min = 1.08
vdd_max = 1.2
vdd_nominal = 1.2

[bias]
vcm = 0.6
ibias_a = 5e-6

[timing]
gap_s = 1e-9                 # non-overlap gap between the phases
comparator_margin_s = 4e-9   # the residue is settled this long before the comparators sample

[budget]
unit_cap_um = 4.0            # side of one cap_cmim unit
units_per_cap = 4            # C1, C2 and C3 each
wiring_cap_f = 20e-15        # estimate on vres before layout
settle_fraction = 1e-3
settle_share = 0.75          # share of the settling time left to linear settling, the rest slews
loop_gain_margin_db = 6.0    # above the loop_gain row
phase_margin_margin_deg = 5.0  # above the phase_margin row
# split of the threshold shift, from `unacyc offsets`: sigmas of the OTA's and each
# comparator's offset and the mean shift that injection adds to every transfer, V
ota_offset_sigma = 1.5e-3
comparator_offset_sigma = 1.2e-3
injection_mean = 1.0e-3
