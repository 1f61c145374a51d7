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

Each of the four L6 cases printed a figure before the post checked the
row's load, the sink and the record's length. Every record other than
iq_cut_short ends at its deck's stop time (or, for psrr.dat, its stop
frequency), as `suivo.post` requires.
