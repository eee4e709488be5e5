# A specification no folded cascode meets: dc_gain at 120 dB. Written for the sizer tests.
# Specification of the PMT channel integrator on IHP SG13G2, 3.3 V devices.
# Corners and rows are fixed; a project configuration includes this file and may only tighten it.

kind = "analog"
kit = "ihp-sg13g2"

# CORNERS
# qfs: full-scale input charge (C); cload: load on each output (F); csrc: source capacitance on each input (F)
# tgate: integration gate of the binding rows (s); thold: hold time before the output is read (s)
# treset: reset time between events (s)

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
cap = "typ"
params = {qfs = 7.75e-12, cload = 1e-12, csrc = 1e-12, tgate = 440e-9, thold = 1e-6, treset = 500e-9}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.3
temp = 85
cap = "wcs"
params = {qfs = 7.75e-12, cload = 1e-12, csrc = 1e-12, tgate = 440e-9, thold = 1e-6, treset = 500e-9}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.3
temp = -40
cap = "bcs"
params = {qfs = 7.75e-12, cload = 1e-12, csrc = 1e-12, tgate = 440e-9, thold = 1e-6, treset = 500e-9}

# BINDING ROWS

[[spec]]
name = "supply_current"
figure = "op.supply_current_ma"
max = 1.0
unit = "mA"
about = "current from the 3.3 V supply, reference branch included"
samples = 30

[[spec]]
name = "dc_gain"
figure = "openloop.gain_db"
min = 120
unit = "dB"
about = "open-loop differential DC gain"
samples = 30

[[spec]]
name = "diff_phase_margin"
figure = "loop.diff_pm_deg"
min = 55
unit = "deg"
about = "differential loop-gain probe in integrator configuration"
samples = 30

[[spec]]
name = "cm_phase_margin"
figure = "loop.cm_pm_deg"
min = 50
unit = "deg"
about = "common-mode loop-gain probe in integrator configuration"
samples = 30

[[spec]]
name = "nonlinearity"
figure = "linearity.nonlinearity_pct"
max = 0.25
unit = "%"
about = "charge-to-voltage deviation from the fitted line over 0 to qfs, in percent of 2 V differential"
samples = 30

[[spec]]
name = "charge_gain"
figure = "linearity.gain_mv_per_pc"
min = 219
max = 297
unit = "mV/pC"
about = "differential output per input charge, 258 mV/pC nominal"
samples = 30

[[spec]]
name = "zero_level"
figure = "linearity.zero_vd_v"
min = -1.05
max = -0.95
unit = "V"
about = "signed differential output of a zero-charge frame that follows a full-scale frame"
samples = 30

[[spec]]
name = "hold_noise"
figure = "noise.hold_noise_mv"
max = 2.0
unit = "mV"
about = "rms differential output noise in hold, kT/C from trnoise sources sized from .noise"

[[spec]]
name = "noise_method"
figure = "noise.trnoise_to_noise_ratio"
min = 0.85
max = 1.15
about = "trnoise output rms over .noise output rms on a static hold case"

[[spec]]
name = "area"
figure = "integrator.area_um2"
max = 40000
unit = "um2"
about = "block area, 0.04 mm2"

# STRETCH ROWS

[[spec]]
name = "cmrr"
figure = "cmrr.cmrr_db"
min = 80
unit = "dB"
stretch = true
samples = 30

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 60
unit = "dB"
stretch = true
samples = 30

[[spec]]
name = "offset_spread"
figure = "offset.input_offset_mv"
max = 5
unit = "mV"
about = "input-referred offset, 3 sigma about the mean"
statistic = "3sigma"
stretch = true
samples = 30

[[spec]]
name = "gate_settling"
figure = "settling.settling_error_pct"
max = 0.2
unit = "%"
about = "error at the end of the integration gate against the settled value"
at = {tgate = [20e-9, 440e-9]}
stretch = true
