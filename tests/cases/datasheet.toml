# Datasheet test configuration
include = "signoff/galia.limits.toml"

[[spec]]
name = "tia_pm_sweep"
figure = "tia_loop.pm_deg"
min = 50
at = {fast = [1, 0], idc = [0, 2e-6, 4e-6, 10e-6, 20e-6, 50e-6, 100e-6, 200e-6]}
unit = "degrees"
about = "TIA loop phase margin over the DC input, both ranges"

[[spec]]
name = "tia_bw_fast"
figure = "tia_loop.bw_mhz"
min = 350
at = {fast = 1, idc = [0, 2e-6, 4e-6, 10e-6, 20e-6]}
unit = "MHz"
about = "FAST closed-loop -3 dB bandwidth of the TIA with the photodiode, 0 to 20 uA DC input"

[[spec]]
name = "tia_bw_slow"
figure = "tia_loop.bw_mhz"
min = 70
at = {fast = 0, idc = [0, 2e-6, 4e-6]}
unit = "MHz"
about = "SLOW closed-loop -3 dB bandwidth of the TIA with the photodiode, 0 to 4 uA DC input"

[[spec]]
name = "threshold_fast"
figure = "levels.crossing_ua"
min = 8
max = 12
at = {fast = 1}
unit = "uA"
about = "FAST input current at which the TIA output crosses the reference, 10 uA plus or minus 20 %"

[[spec]]
name = "threshold_slow"
figure = "levels.crossing_ua"
min = 1.6
max = 2.4
at = {fast = 0}
unit = "uA"
about = "SLOW input current at which the TIA output crosses the reference, 2 uA plus or minus 20 %"

[[spec]]
name = "extracted_core_prbs"
figure = "prbs.errors"
max = 0
at = {fast = 1, ipp = 20e-6}
unit = "bits"
about = "FAST, PRBS7 at 500 Mb/s, 20 uA p-p, bit errors at every corner, with the extracted core"

[[spec]]
name = "fast_20u_ss_cold_high"
figure = "prbs.errors"
max = 0
corners = ["ss_cold"]
reason = "slow transistors at -40 C with 1.32 V, where the operating point once failed to converge"
at = {fast = 1, ipp = 20e-6, vdd = 1.32}
unit = "bits"
about = "FAST, PRBS7 at 500 Mb/s, 20 uA p-p, bit errors, ss at -40 C and 1.32 V"

[[spec]]
name = "model_bw_turbo"
figure = "model_fit.bw_error_pct"
min = -10
max = 10
at = {fast = 1, turbo = 1}
unit = "%"
about = "TURBO bandwidth of the Verilog-A model against the transistors"

[[spec]]
name = "turbo_40u"
figure = "prbs.errors"
max = 0
at = {fast = 1, turbo = 1, ipp = 40e-6}
unit = "bits"
about = "TURBO, PRBS7 at 1 Gb/s, 40 uA p-p, bit errors at every corner"

[[spec]]
name = "turbo_noise"
figure = "noise.irn_na"
max = 1000
at = {fast = 1, turbo = 1}
unit = "nA rms"
about = "TURBO input-referred noise current integrated to 700 MHz, estimate from .noise"

[[spec]]
name = "threshold_turbo"
figure = "levels.crossing_ua"
min = 16
max = 24
at = {fast = 1, turbo = 1}
unit = "uA"
about = "TURBO input current at which the TIA output crosses the reference, 20 uA plus or minus 20 %, untrimmed"
