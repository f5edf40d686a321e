# Hand-written ISF record for the datasheet's tests, in the form benches/isf_record.py writes.

commit = "0000000"
startup_cpu_s = 200
startup_folder = "build/isf/startup"

[[run]]
corner = "typical"
netlist = "extracted"
folder = "build/isf/typical"
finished = "2026-12-21 20:00 UTC"
units = 25
[run.figures]
band_code = 1
cpu_s = 5000
f_mhz = 1
flicker_100k_dbc_hz = -112.5
flicker_corner_khz = 120
fom_db = -187.5
gate_noise_100k_dbc_hz = -160
isf_rms_ip = 1
linear_spread_pct = 0.25
nodes = 1
noise_factor = 3.5
plain_error_db = 0.2
plain_leeson_dbc_hz = -117.3
plain_tank_dbc_hz = -117.1
pn_100k_dbc_hz = -113
pn_window_a_dbc_hz = -113.03
rp_diff_ohm = 1
share_band_bank_pct = 3
share_coupling_pairs_pct = 26
share_cross_coupled_pairs_pct = 14
share_lag_network_pct = 18
share_mixer_loads_pct = 2.5
share_squarers_pct = 1.5
share_tails_pct = 15
share_tank_loss_pct = 20
stage_error_db = 1.3
stage_leeson_dbc_hz = -117.2
stage_tank_dbc_hz = -115.9
supply_ma = 1
swing_v = 1
tank_q = 1
tank_symmetry_pct = 10
window_a_from_cycles = 25
window_b_from_cycles = 35
window_cycles = 10

[[run]]
corner = "slow_cold"
netlist = "extracted"
folder = "build/isf/slow_cold"
finished = "2026-12-21 20:00 UTC"
units = 25
[run.figures]
band_code = 1
cpu_s = 5000
f_mhz = 1
flicker_100k_dbc_hz = -112.5
flicker_corner_khz = 120
fom_db = -187.5
gate_noise_100k_dbc_hz = -160
isf_rms_ip = 1
linear_spread_pct = 0.25
nodes = 1
noise_factor = 3.5
plain_error_db = 0.2
plain_leeson_dbc_hz = -117.3
plain_tank_dbc_hz = -117.1
pn_100k_dbc_hz = -112
pn_window_a_dbc_hz = -112.03
rp_diff_ohm = 1
share_band_bank_pct = 3
share_coupling_pairs_pct = 26
share_cross_coupled_pairs_pct = 14
share_lag_network_pct = 18
share_mixer_loads_pct = 2.5
share_squarers_pct = 1.5
share_tails_pct = 15
share_tank_loss_pct = 20
stage_error_db = 1.3
stage_leeson_dbc_hz = -117.2
stage_tank_dbc_hz = -115.9
supply_ma = 1
swing_v = 1
tank_q = 1
tank_symmetry_pct = 10
window_a_from_cycles = 25
window_b_from_cycles = 35
window_cycles = 10

[[run]]
corner = "fast_hot"
netlist = "extracted"
folder = "build/isf/fast_hot"
finished = "2026-12-21 20:00 UTC"
units = 25
[run.figures]
band_code = 1
cpu_s = 5000
f_mhz = 1
flicker_100k_dbc_hz = -112.5
flicker_corner_khz = 120
fom_db = -187.5
gate_noise_100k_dbc_hz = -160
isf_rms_ip = 1
linear_spread_pct = 0.25
nodes = 1
noise_factor = 3.5
plain_error_db = 0.2
plain_leeson_dbc_hz = -117.3
plain_tank_dbc_hz = -117.1
pn_100k_dbc_hz = -114
pn_window_a_dbc_hz = -114.03
rp_diff_ohm = 1
share_band_bank_pct = 3
share_coupling_pairs_pct = 26
share_cross_coupled_pairs_pct = 14
share_lag_network_pct = 18
share_mixer_loads_pct = 2.5
share_squarers_pct = 1.5
share_tails_pct = 15
share_tank_loss_pct = 20
stage_error_db = 1.3
stage_leeson_dbc_hz = -117.2
stage_tank_dbc_hz = -115.9
supply_ma = 1
swing_v = 1
tank_q = 1
tank_symmetry_pct = 10
window_a_from_cycles = 25
window_b_from_cycles = 35
window_cycles = 10

[[run]]
corner = "typical"
netlist = "schematic"
folder = "build/isf/typical"
finished = "2026-12-21 20:00 UTC"
units = 25
[run.figures]
band_code = 1
cpu_s = 5000
f_mhz = 1
flicker_100k_dbc_hz = -112.5
flicker_corner_khz = 120
fom_db = -187.5
gate_noise_100k_dbc_hz = -160
isf_rms_ip = 1
linear_spread_pct = 0.25
nodes = 1
noise_factor = 3.5
plain_error_db = 0.2
plain_leeson_dbc_hz = -117.3
plain_tank_dbc_hz = -117.1
pn_100k_dbc_hz = -111.5
pn_window_a_dbc_hz = -111.53
rp_diff_ohm = 1
share_band_bank_pct = 3
share_coupling_pairs_pct = 26
share_cross_coupled_pairs_pct = 14
share_lag_network_pct = 18
share_mixer_loads_pct = 2.5
share_squarers_pct = 1.5
share_tails_pct = 15
share_tank_loss_pct = 20
stage_error_db = 1.3
stage_leeson_dbc_hz = -117.2
stage_tank_dbc_hz = -115.9
supply_ma = 1
swing_v = 1
tank_q = 1
tank_symmetry_pct = 10
window_a_from_cycles = 25
window_b_from_cycles = 35
window_cycles = 10
