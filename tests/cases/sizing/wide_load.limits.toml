# a second specification for the sizing tool: the regulator of signoff/ldo.limits.toml with a load of 0 mA to 10 mA
# regulator specification: VIN 1.62 V to 1.98 V, VOUT 0.80 V to 1.42 V in 32 codes of 20 mV
# (code k gives 0.80 V + k x 20 mV), load 0 mA to 10 mA, 1 uF off-chip output capacitor, -40 C to 125 C
kind = "analog"
kit = "sky130"

# corners
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

# binding rows
[[spec]]
name = "phase_margin"
figure = "stability.pm_deg"
min = 45
unit = "deg"
about = "loop-gain phase margin, loop broken by a probe between VOUT and VSENSE, at the load load_ma, with the output capacitor's ESR at esr_mohm"
at = {load_ma = [0, 10], vdd = [1.62, 1.98], code = [0, 31], esr_mohm = [1, 100]}

[[spec]]
name = "load_regulation"
figure = "regulation.load_mv"
max = 5
unit = "mV"
about = "|VOUT(0 mA) - VOUT(5 mA)|"
at = {vdd = [1.62, 1.98], code = [0, 31]}

[[spec]]
name = "line_regulation"
figure = "regulation.line_mv_per_v"
max = 10
unit = "mV/V"
about = "|VOUT(VIN 1.98 V) - VOUT(VIN 1.62 V)| / 0.36 V, at the load load_ma"
at = {load_ma = [0, 10], code = [0, 31]}
reason = "the bench steps VIN from 1.62 V to 1.98 V itself"

[[spec]]
name = "dropout"
figure = "dropout.dropout_mv"
max = 200
unit = "mV"
about = "VIN - VOUT at 10 mA where VIN, lowered from 1.98 V, first leaves VOUT 1% below its value at 1.98 V"
at = {code = 31}
reason = "the bench lowers VIN itself"

[[spec]]
name = "quiescent_current"
figure = "quiescent.iq_ua"
max = 60
unit = "uA"
cell = "ldo_top"
about = "VIN current when enabled with no load, reference, selector and bias included"
at = {vdd = [1.62, 1.98], code = [0, 31]}

[[spec]]
name = "wake_loaded"
figure = "wake.settle_us"
max = 150
unit = "us"
cell = "ldo_top"
about = "time from EN rising until VOUT enters 1.188 V to 1.212 V and stays there, every block starting cold, with a load that draws load_ma at 1.2 V"
at = {code = 20, vdd = 1.62, load_ma = 10}

[[spec]]
name = "wake_unloaded"
figure = "wake.settle_us"
max = 150
unit = "us"
cell = "ldo_top"
about = "the wake_loaded row at the highest supply with no load, where the ramp is fastest and an overshoot can only decay through the divider"
at = {code = 20, vdd = 1.98, load_ma = 0}

[[spec]]
name = "code_error"
figure = "codes.vout_error_pct"
min = -1
max = 1
unit = "%"
about = "(VOUT - (0.80 V + code x 20 mV)) / (0.80 V + code x 20 mV) for each of the 32 codes, at 1 mA"
at = {vdd = [1.62, 1.98]}

[[spec]]
name = "code_error_mismatch"
figure = "codes.vout_error_pct"
min = -1
max = 1
unit = "%"
about = "the code_error row over device mismatch"
at = {vdd = 1.8}
samples = 10

[[spec]]
name = "code_step"
figure = "codes.step_mv"
min = 10
max = 30
unit = "mV"
about = "VOUT(code + 1) - VOUT(code) for each of the 31 steps, at 1 mA"
at = {vdd = [1.62, 1.98]}

# stretch rows
[[spec]]
name = "psrr"
figure = "psrr.psrr_10k_db"
min = 40
unit = "dB"
stretch = true
about = "-20 log10 |vout / vin| at 10 kHz, at the load load_ma"
at = {code = 20, vdd = [1.62, 1.98], load_ma = [0, 10]}

[[spec]]
name = "shutdown_current"
figure = "shutdown.ioff_na"
max = 100
unit = "nA"
stretch = true
cell = "ldo_top"
about = "VIN current with EN low"
at = {temp = 27, vdd = 1.98}

[[spec]]
name = "undershoot"
figure = "transient.undershoot_mv"
max = 30
unit = "mV"
stretch = true
about = "VOUT drop for a load step from 0.1 mA to 10 mA with a 1 us edge"
at = {code = 20, vdd = [1.62, 1.98]}

[[spec]]
name = "reference_tempco"
figure = "reference.tempco_ppm_per_c"
unit = "ppm/C"
stretch = true
cell = "bandgap"
about = "box-method temperature coefficient of the reference from -40 C to 125 C"
reason = "the bench sweeps temperature itself"

[[spec]]
name = "reference_spread"
figure = "reference.vref_v"
unit = "V"
stretch = true
cell = "bandgap"
about = "sigma over mean of the reference voltage over 40 mismatch samples"
samples = 40
statistic = "sigma/mean"

[[spec]]
name = "area"
figure = "ldo_top.area_um2"
max = 100000
unit = "um2"
stretch = true
about = "bounding box of the whole regulator"
