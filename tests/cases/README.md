# Test cases for suivo.post

Small tables typed by hand in the format that the benches write with
ngspice's `wrdata` (`set wr_singlescale`, `set wr_vecnames`). One folder per
case; `tests/test_cases.py` runs `python3 -m suivo.post BENCH --dir FOLDER`
on each. The tests in `tests/test_post.py` generate their longer waveforms in
a temporary folder and keep nothing here.

| Folder | Bench | Expected |
|---|---|---|
| main_alive | main | `vout_v = 1.201` (mean of 1.199, 1.201, 1.203 V over the last 2 us, 28-30 us) |
| main_dead | main | refused: VOUT at 2 mV, the regulator held off |
| main_garbled | main | refused: the last row is cut short |
| main_no_load | main | refused: iset and isink are 0, not the row's 10 mA (review finding L6) |
| psrr_alive | psrr | `psrr_10k_db = 60`, `psrr_1m_db = 26.0206` (|vout/vdd| = 0.05), `g1_ripple_ratio = 0.02`; its op table starts with a repeated column, as ngspice writes one after an op |
| psrr_light_load | psrr | refused: the op point is at 0.1 mA, not the row's 20 mA (L6) |
| iq_cut_short | iq | refused: the record ends at 12 us of the deck's 30 us (L6) |
| step_low_plateau | step | refused: VOUT sits 152 mV low through the whole 20 mA segment (L6) |
| step_g1_return | step | `g1_return_error_mv = 14.1667`: G1 reaches VDD - 50 mV at 31.833 us, between its samples at 31 and 32 us, where VOUT is 1.21417 V against 1.2 V over the last 1 us; `t_dz_ns = 55.556` |
| step0_g1_never_back | step0 | refused: G1 stops at 1.74 V after the falling edge, 60 mV below VDD |
| step0_no_vdd | step0 | refused: step.dat has no vdd column |
| rebound_staircase | rebound | `rebound_mv = 60`, from 0.1 mA (rebounds of 25, 60, 15 and 5 mV above 1.2 V; 52 mV after each falling edge, which does not count) |
| rebound_unsettled | rebound | refused: VOUT moves 40 mV inside the last 1 us of the 1 mA level |
| source_levels | source | `vout_v = 1.201`, `1.204`, `1.2075` (0, 20 and 50 uA sourced; each the mean of a 4 mV ramp over the level's last 2 us) |
| source_as_sink | source | refused: iset and isink are positive, a sink in place of the source |
| loop_sourcing | loop | with SIGNOFF_ILOAD at -2e-05: `pm1_deg = 60`, `pm2_deg = 50`, `pm_deg = 50`, `ugf_hz = 1000` (\|T\| falls 20 dB a decade through 0 dB at 1 kHz), `i_mp2_ua = 31.5`; no gain margin |
| loop_sourcing_sink_sign | loop | refused with SIGNOFF_ILOAD at -2e-05: iset is +20 uA |
| brownout_low | brownout | `vout_min_0a_v = 1.12` (the 0 A record's dip; the 20 mA record dips to 0.95 V and VOUT starts at 0 V before the supply falls, neither counts) |
| dip_low | dip | `vout_min_0a_v = 1.09` (dip_09.dat; the 20 mA copy's 0.95 V does not count) |

Each of the four L6 cases printed a figure before the post checked the
row's load, the sink and the record's length. Every record other than
iq_cut_short ends at its deck's stop time (or, for psrr.dat and loop.dat,
its stop frequency), as `suivo.post` requires.

The cases from step_g1_return on hold one row at each corner of their
piecewise-linear waveforms, and `tests/test_post.py` runs them. A case
whose deck's stop time moves must be written again.
